dsm_dc: whole modulator on transistors with a DC input
.include modulator.inc

.param dc_fs=0.5
vinp inp_source 0 {0.70+dc_fs*fullscale/2}
vinn inn_source 0 {0.70-dc_fs*fullscale/2}

.control
save v(bs) v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
tran 0.5n 12.56u 0 2n
linearize v(bs) v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bs)
wrdata bias.txt v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
.endc
.end
