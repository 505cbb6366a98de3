cmfb1_loop: common-mode loop gain of gm1 with its first-integrator loads

.param range_b=0

* supply
Vdda vdda 0 {vdd}

* bias stand-ins: diode units fed by bench currents
Ibn vdda vbn 2u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ibp vbp 0 2u
XMbp vbp vbp vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vbla vbla 0 {vdd-0.912}
Vbl vbl 0 {vdd-0.912*(1-range_b)}

* The sense gates and the output drains share OUTP and OUTN inside the cell, so no pin opens the loop.
* Two injections are used instead: a reference step at VCM1 gives the path from the trim node to the
* output common mode, and a common-mode current at the outputs gives the path back to the trim node.
* Their product is the loop gain.
Vcm1 vcm1 0 dc 0.6 ac 1
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* inputs at 0.70 V through the source impedance, with a small differential DC step for the gain
Vid vid 0 0
Einp inp_source 0 vol='0.70+v(vid)/2'
Einn inn_source 0 vol='0.70-v(vid)/2'
Rinp inp_source inp 1k
Cinp inp 0 1p
Rinn inn_source inn 1k
Cinn inn 0 1p

X1 vdda 0 inp inn outp outn vbl vbla vbn vbp vcm1 gm1

* C1 from two anti-parallel MIM halves with their bottom-plate estimate
XC1a outp outn cap_cmim w=44.7u l=44.7u
XC1b outn outp cap_cmim w=44.7u l=44.7u
Cplatep outp 0 300f
Cplaten outn 0 300f
Cwirep outp 0 20f
Cwiren outn 0 20f

* DAC1 outputs: capacitance and cascoded-source resistance
Cdacp outp 0 30f
Cdacn outn 0 30f
Vdacr dacr 0 0.6
Rdacp outp dacr 20meg
Rdacn outn dacr 20meg

* gm2 input devices, as drawn in gm2
Vg2s g2s 0 0.25
Vg2d g2d 0 0.65
XMg2p g2d outp g2s 0 sg13_lv_nmos w=40u l=2u ng=8 as=7.65p ad=7.65p ps=48.06u pd=48.06u
XMg2n g2d outn g2s 0 sg13_lv_nmos w=40u l=2u ng=8 as=7.65p ad=7.65p ps=48.06u pd=48.06u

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

* integrator DC gain, Gm1 times the differential output resistance with these loads
dc vid -0.2m 0.2m 0.1m
let gain = (v(outp)[4]-v(outn)[4]-v(outp)[0]+v(outn)[0])/0.4m
let integ_gain_db = 20*log10(abs(gain))
echo "integ_gain_db = $&integ_gain_db"

* forward path, trim node to output common mode
ac dec 20 1 10g
let forward = (v(outp)+v(outn))/2/v(x1.trim)

* return path, output common mode to trim node
alter vcm1 acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 20 1 10g
let back = v(x1.trim)/((v(outp)+v(outn))/2)

let t = -ac1.forward*back
let tr = real(t)
let ti = imag(t)
wrdata loop.txt tr ti
.endc
.end
