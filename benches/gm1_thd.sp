gm1_thd: circulating output current of gm1 at full scale and 33 kHz, outputs held at 0.60 V

.param range_b=0 level=1 unit_ua=0
.param f0=33e3 fullscale={0.30/(1+range_b)}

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
Xbias vdda 0 vrefp vrefn range vbl vbla vbn vbp vcm1 vcm2 vbd vbdc bias

* extra current into the bias unit's diode for the datasheet's sweep against the unit current; zero in
* every row
Iunit vdda vbn dc {unit_ua*1e-6}


* inputs through the source impedance
Vinp inp_source 0 sin(0.70 {level*fullscale/2} {f0})
Vinn inn_source 0 sin(0.70 {-level*fullscale/2} {f0})
Rinp inp_source inp 1k
Cinp inp 0 1p
Rinn inn_source inn 1k
Cinn inn 0 1p

X1 vdda 0 inp inn outp outn vbl vbla vbn vbp vcm1 gm1

* outputs held at 0.60 V; current pushed into OUTP flows into Vop
Vop outp 0 0.6
Von outn 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vop) i(von) i(vdda)

* one settling period, then two whole periods at 128 points a period: the four of an earlier revision
* gave the same THD to 0.001 dB from either half
tran 236.74242424n 90.909090909u 30.303030303u 59.185606n
let idd_a_ua = -mean(i(vdda))*1e6
echo "idd_a_ua = $&idd_a_ua"
let icirc = (i(vop) - i(von))/2
linearize icirc
wrdata thd_a.txt icirc

alterparam range_b=1
reset
tran 236.74242424n 90.909090909u 30.303030303u 59.185606n
let idd_b_ua = -mean(i(vdda))*1e6
echo "idd_b_ua = $&idd_b_ua"
let icirc = (i(vop) - i(von))/2
linearize icirc
wrdata thd_b.txt icirc
.endc
.end
