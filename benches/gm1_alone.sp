gm1_alone: gm1 with cmfb1 fed by the bias cell, circulating output current at full scale and 33 kHz, outputs held at 0.60 V

.param range_b=0
.param f0=33e3 fullscale={0.30/(1+range_b)}

* supply
Vdda vdda 0 {vdd}

* references and range pin through their source impedances, as in the modulator
Vrefp vrefp_source 0 0.85
Rrefp vrefp_source vrefp 1k
Crefp vrefp 0 1p
Vrefn vrefn_source 0 0.55
Rrefn vrefn_source vrefn 1k
Crefn vrefn 0 1p
Vrange range_source 0 {range_b*vdd}
Rrange range_source range 1k

* the bias cell is part of the bench, as its schematic, since only gm1 is drawn; vcm2, vbd and vbdc
* feed gm2 and the dac in the modulator and are left open here
.include ../spice/bias.spice
Xbias vdda 0 vrefp vrefn range vbl vbla vbn vbp vcm1 vcm2 vbd vbdc bias

* inputs through the source impedance
Vinp inp_source 0 sin(0.70 {fullscale/2} {f0})
Vinn inn_source 0 sin(0.70 {-fullscale/2} {f0})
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
save i(vop) i(von)

* one settling period, then two whole periods at 128 points a period: the four of an earlier revision
* gave the same THD to 0.001 dB from either half
tran 236.74242424n 90.909090909u 30.303030303u 59.185606n
let icirc = (i(vop) - i(von))/2
linearize icirc
wrdata thd.txt icirc
.endc
.end
