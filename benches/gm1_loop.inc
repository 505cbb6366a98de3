* gm1 with one loop opened, fed by the bias cell, inputs at zero or at full scale, outputs held at 0.60 V
.param fullscale='0.30/(1+{range_b})' level='{case=full}*fullscale'
vdda vdda 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.55
vrange range 0 {{range_b}*vdd}
xbias vdda 0 vrefp vrefn range vbl vbla vbn vbp vcm1 vcm2 vbd vbdc bias

vinp inp_source 0 {0.70+level/2}
vinn inn_source 0 {0.70-level/2}
rinp inp_source inp 1k
cinp inp 0 1p
rinn inn_source inn 1k
cinn inn 0 1p
xgm1 vdda 0 inp inn outp outn vbl vbla vbn vbp vcm1 {drive} loop_gate gm1_open
vop outp 0 0.60
von outn 0 0.60
* {case=zero}
