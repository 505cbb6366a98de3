dsm_tone: whole modulator on transistors with a -6 dBFS tone in bin 2 of 2048
.include modulator.inc

.param ftone='2/(2048*tper)'

vinp inp_source 0 sin(0.70 {0.25*fullscale} {ftone})
vinn inn_source 0 sin(0.70 {-0.25*fullscale} {ftone})

.control
* python3 -m model tone sets two threads here on a machine of six or more cores, with its threads
* spinning while they wait (OMP_WAIT_POLICY=active), and one on a smaller machine: this one run is
* the sign-off's longest; one and two threads gave the same 2,176 bits at tt, and four the same 13
* cycles in a shorter run (Design failures, dsm_tone past its 60 minutes)
set num_threads=1
save v(bs) v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
tran 0.5n 85.05u 0 2n
linearize v(bs) v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bs)
wrdata bias.txt v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
.endc
.end
