psrr: front-end supply rejection, differential integrator output referred to the input
.include ../spice/frontend.spice

.param range_b=0 code=1

* front end with integrator 1 closed by CMFB1; DAC1 holds one code, since with both switches on the
* switch pair would join the two integrator nodes
xfront vdda 0 inp inn vrefp vrefn range o2p o2n dp dn frontend
vdda vdda 0 {vdd} ac 0
vdp dp 0 {code*vdd}
vdn dn 0 {(1-code)*vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.55
vrange range 0 {range_b*vdd}

* bench-only DC servo: nulls v1 through a 1e9 s low-pass, so it is open at every AC frequency and
* holds the input at the level that balances DAC1
bservo servo_raw 0 v=0.6*tanh(1e3*(v(xfront.o1n)-v(xfront.o1p))/0.6)
rservo servo_raw servo 1e9
cservo servo 0 1
* the servo can also settle at its limit with gm1 overdriven, so its search starts at the balance
.nodeset v(servo_raw)=0 v(servo)=0 v(xfront.o1p)=0.6 v(xfront.o1n)=0.6
einp inp_mid 0 servo 0 0.5
einn inn_mid 0 servo 0 -0.5
vinp inp_ac inp_mid dc 0.70 ac 0
vinn inn_ac inn_mid dc 0.70 ac 0 180
rinp inp_ac inp 1k
rinn inn_ac inn 1k
cinp inp 0 1p
cinn inn 0 1p

.control
foreach range 0 1
  foreach state 0 1
    alterparam range_b = $range
    alterparam code = $state
    reset
    op
    print v(servo)

    alter vinp acmag = 0.5
    alter vinn acmag = 0.5
    ac dec 10 1 10meg
    let hin = mag(v(xfront.o1p) - v(xfront.o1n))
    set input_plot = $curplot
    alter vinp acmag = 0
    alter vinn acmag = 0

    alter vdda acmag = 1
    ac dec 10 1 10meg
    let hsup = mag(v(xfront.o1p) - v(xfront.o1n))
    alter vdda acmag = 0

    let hin_run = {$input_plot}.hin
    set wr_singlescale
    set wr_vecnames
    wrdata psrr_{$range}_{$state}.txt hin_run hsup
  end
end
.endc
.end
