offset: input-referred offset of the front end before trim, DAC1 at both codes
.include ../spice/frontend.spice

.param range_b=0 code=1
xfront vdda 0 inp inn vrefp vrefn range o2p o2n dp dn dp dn frontend
vdda vdda 0 {vdd}
vdp dp 0 {code*vdd}
vdn dn 0 {(1-code)*vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.55
vrange range 0 {range_b*vdd}

* bench-only DC servo that nulls v1, limited to 0.6 V; its output is the differential input that
* balances DAC1
bservo servo 0 v=0.6*tanh(1e3*(v(xfront.o1n)-v(xfront.o1p))/0.6)
* the servo can also settle at its limit with gm1 overdriven, so its search starts at the balance
.nodeset v(servo)=0 v(xfront.o1p)=0.6 v(xfront.o1n)=0.6
einp inp_mid 0 servo 0 0.5
einn inn_mid 0 servo 0 -0.5
vinp inp_source inp_mid 0.70
vinn inn_source inn_mid 0.70
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 1p
cinn inn 0 1p

.control
set num_threads=1
op
let servo_one = v(servo)
let v1_one = v(xfront.o1p) - v(xfront.o1n)
set code_one = $curplot
alterparam code = 0
reset
op
let servo_one = {$code_one}.servo_one
let v1_one = {$code_one}.v1_one
let servo_zero = v(servo)
let v1_zero = v(xfront.o1p) - v(xfront.o1n)
let offset_mv = -1000 * (servo_one + servo_zero) / 2
let fullscale_mv = 1000 * (servo_one - servo_zero) / 2
print v1_one v1_zero fullscale_mv offset_mv
.endc
.end
