dsm_dc: whole modulator on transistors with a DC input
.include modulator.inc

.param dc_fs=0.5
vinp inp_source 0 {0.70+dc_fs*fullscale/2}
vinn inn_source 0 {0.70-dc_fs*fullscale/2}

.control
save v(bs) v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
* steps of at most 1 ns, where modulator.inc's runs take 2 ns: with gm1's large cascodes the ss_cold,
* range-B, minus-half-scale point stopped at 0.25 us on a timestep too small at gm1's degeneration node at
* 2 ns and ran through at 1 ns, but at 1 ns the ff_hot, range-A, minus-half-scale point stops the same way
* at 6.3 us, so this ceiling does not cure the stops (Design failures, open)
tran 0.5n 12.56u 0 1n
linearize v(bs) v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bs)
wrdata bias.txt v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
.endc
.end
