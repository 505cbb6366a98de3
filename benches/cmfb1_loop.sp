cmfb1_loop: common-mode loop gain of gm1 with its first-integrator loads

.param range_b=0

* supply
Vdda vdda 0 {vdd}

* biases from the bias cell, references and range pin through their source impedances
Vrefp refp_source 0 0.85
Rrefp refp_source vrefp 1k
Crefp vrefp 0 1p
Vrefn refn_source 0 0.55
Rrefn refn_source vrefn 1k
Crefn vrefn 0 1p
Vrange range_source 0 {range_b*vdd}
Rrange range_source range 1k
Xbias vdda 0 vrefp vrefn range vbl vbla vbn vbp vcm1_bias vcm2 vbd vbdc bias

* The sense gates and the output drains share OUTP and OUTN inside the cell, so no pin opens the loop.
* Two injections are used instead: a reference step at VCM1 gives the path from the trim node to the
* output common mode, and a common-mode current at the outputs gives the path back to the trim node.
* Their product is the loop gain. The reference step is a source in series with the bias cell's VCM1.
Vcm1 vcm1 vcm1_bias dc 0 ac 1
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* inputs around 0.70 V through the source impedance; a bench-only DC servo through a 1e9 s low-pass
* holds the differential input that balances DAC1 at its code, and is open at every AC frequency
Bservo servo_raw 0 v=0.6*tanh(1e3*(v(outn)-v(outp))/0.6)
Rservo servo_raw servo 1e9
Cservo servo 0 1
* the servo can also settle at its limit with gm1 overdriven, so its search starts at the balance
.nodeset v(servo_raw)=0 v(servo)=0 v(outp)=0.6 v(outn)=0.6
Einp inp_mid 0 servo 0 0.5
Einn inn_mid 0 servo 0 -0.5
Vinp inp_ac inp_mid dc 0.70 ac 0
Vinn inn_ac inn_mid dc 0.70 ac 0 180
Rinp inp_ac inp 1k
Cinp inp 0 1p
Rinn inn_ac inn 1k
Cinn inn 0 1p

X1 vdda 0 inp inn outp outn vbl vbla vbn vbp vcm1 gm1

* C1 as in the front end: two anti-parallel MIM halves, a common-mode MIM from each node to ground and
* the bottom-plate estimate
XC1a outp outn cap_cmim w=42.8u l=42.8u
XC1b outn outp cap_cmim w=42.8u l=42.8u
XCcmp outp 0 cap_cmim w=25.8u l=25.8u
XCcmn outn 0 cap_cmim w=25.8u l=25.8u
Cplatep outp 0 275f
Cplaten outn 0 275f
Cwirep outp 0 20f
Cwiren outn 0 20f

* DAC1 at one code, and gm2 with the second integrator, its outputs held at VCM2
Vdp dp 0 {vdd}
Vdn dn 0 0
Xdac vdda 0 dp dn dp dn outp outn o2p o2n vbd vbdc dac
X2 vdda 0 outp outn o2p o2n vbn vbp vcm2 gm2
XC2a o2p o2n cap_cmim w=18.3u l=18.3u
XC2b o2n o2p cap_cmim w=18.3u l=18.3u
Vo2p o2p 0 0.65
Vo2n o2n 0 0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn x1.trim i(vdda)

op
let vocm_v = (v(outp)+v(outn))/2
let idd_ua = -i(vdda)*1e6
echo "vocm_v = $&vocm_v"
echo "idd_ua = $&idd_ua"

* integrator DC gain at 1 Hz, Gm1 times the differential output resistance with these loads
alter vinp acmag=0.5
alter vinn acmag=0.5
ac lin 1 1 1
let integ_gain_db = db(v(outp)-v(outn))
echo "integ_gain_db = $&integ_gain_db"
alter vinp acmag=0
alter vinn acmag=0

* forward path, trim node to output common mode
ac dec 20 1 10g
let forward = (v(outp)+v(outn))/2/v(x1.trim)
set forward_plot = $curplot

* return path, output common mode to trim node
alter vcm1 acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 20 1 10g
let back = v(x1.trim)/((v(outp)+v(outn))/2)

let t = -{$forward_plot}.forward*back
let tr = real(t)
let ti = imag(t)
wrdata loop.txt tr ti
.endc
.end
