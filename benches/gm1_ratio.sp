gm1_ratio: DC transfer of gm1 over each range's full scale, outputs held at 0.60 V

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
Xbias vdda 0 vrefp vrefn range vbl vbla vbn vbp vcm1 vcm2 vbd vbdc bias

* differential input around 0.70 V through the source impedance
Vid vid 0 0
Einp inp_source 0 vol='0.70+v(vid)/2'
Einn inn_source 0 vol='0.70-v(vid)/2'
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

* 41 points over each full scale
dc vid -0.30 0.30 0.015
let icirc = (i(vop) - i(von))/2
wrdata ratio_a.txt icirc

alterparam range_b=1
reset
dc vid -0.15 0.15 0.0075
let icirc = (i(vop) - i(von))/2
wrdata ratio_b.txt icirc
.endc
.end
