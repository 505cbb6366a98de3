psrr: front-end supply rejection, differential integrator output referred to the input
.include ../spice/frontend.spice

.param range_b=0

* front end with integrator 1 closed by CMFB1, DAC1 with both switches on
xfront vdda 0 inp inn vrefp vrefn range o2p o2n on on frontend
vdda vdda 0 {vdd} ac 0
von on 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.55
vrange range 0 {range_b*vdd}

* bench-only DC servo: nulls v1 through a 1e9 s low-pass, so it is open at every AC frequency
eservo servo_raw 0 xfront.o1n xfront.o1p 1e3
rservo servo_raw servo 1e9
cservo servo 0 1
einp inp_mid 0 servo 0 0.5
einn inn_mid 0 servo 0 -0.5
vinp inp_ac inp_mid dc 0.70 ac 0
vinn inn_ac inn_mid dc 0.70 ac 0 180
rinp inp_ac inp 1k
rinn inn_ac inn 1k
cinp inp 0 1p
cinn inn 0 1p

* test current into the integrator, for its impedance
icalp 0 xfront.o1p dc 0 ac 0
icaln 0 xfront.o1n dc 0 ac 0 180

* DAC1 alone in its switched state, outputs held at the first common mode
xbiascopy vdda 0 vrefp vrefn range vbl vbla vbn vbp vcm1 vcm2 vbd vbdc bias
xdaccopy vdda 0 on 0 hold1p hold1n hold2p hold2n vbd vbdc dac
vhold1p hold1p 0 0.60
vhold1n hold1n 0 0.60
vhold2p hold2p 0 0.65
vhold2n hold2n 0 0.65

.control
foreach range 0 1
  alterparam range_b = $range
  reset
  op
  print v(servo)

  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  ac dec 20 1 10meg
  let hin = mag(v(xfront.o1p) - v(xfront.o1n))
  set input_plot = $curplot
  alter vinp acmag = 0
  alter vinn acmag = 0

  alter vdda acmag = 1
  ac dec 20 1 10meg
  let hsup = mag(v(xfront.o1p) - v(xfront.o1n))
  let ydac = mag(i(vhold1p) - i(vhold1n)) / 2
  set supply_plot = $curplot
  alter vdda acmag = 0

  alter icalp acmag = 0.5
  alter icaln acmag = 0.5
  ac dec 20 1 10meg
  let zint = mag(v(xfront.o1p) - v(xfront.o1n))
  alter icalp acmag = 0
  alter icaln acmag = 0

  let hin_run = {$input_plot}.hin
  let hsup_run = {$supply_plot}.hsup + {$supply_plot}.ydac * zint
  set wr_singlescale
  set wr_vecnames
  wrdata psrr_{$range}.txt hin_run hsup_run
end
.endc
.end
