gm1_thd: circulating output current of gm1 at full scale and 33 kHz, outputs held at vcm1

.param range_b=0
.param f0=33e3 fullscale={0.30/(1+range_b)}

* supply
Vdda vdda 0 {vdd}

* bias stand-ins: diode units fed by bench currents
Ibn vdda vbn 2u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ibp vbp 0 2u
XMbp vbp vbp vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VBLA stays 0.912 V below the supply at every corner. Range B turns the VBL half of the loads off
* by taking VBL to the supply.
Vbla vbla 0 {vdd-0.912}
Vbl vbl 0 {vdd-0.912*(1-range_b)}
Vcm1 vcm1 0 0.6

* inputs through the source impedance
Vinp inp_source 0 sin(0.70 {fullscale/2} {f0})
Vinn inn_source 0 sin(0.70 {-fullscale/2} {f0})
Rinp inp_source inp 1k
Cinp inp 0 1p
Rinn inn_source inn 1k
Cinn inn 0 1p

X1 vdda 0 inp inn outp outn vbl vbla vbn vbp vcm1 gm1

* outputs held at vcm1; current pushed into OUTP flows into Vop
Vop outp 0 0.6
Von outn 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vop) i(von) i(vdda)

* one settling period, then four whole periods at 128 points a period
tran 236.74242424n 151.51515152u 30.303030303u 59.185606n
let idd_a_ua = -mean(i(vdda))*1e6
echo "idd_a_ua = $&idd_a_ua"
let icirc = (i(vop) - i(von))/2
linearize icirc
wrdata thd_a.txt icirc

alterparam range_b=1
reset
tran 236.74242424n 151.51515152u 30.303030303u 59.185606n
let idd_b_ua = -mean(i(vdda))*1e6
echo "idd_b_ua = $&idd_b_ua"
let icirc = (i(vop) - i(von))/2
linearize icirc
wrdata thd_b.txt icirc
.endc
.end
