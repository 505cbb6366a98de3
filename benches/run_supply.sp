run_supply: whole modulator on transistors with a -6 dBFS tone in bin 3 of 2048 and a 10 mV tone on VDDA
.include modulator.inc

* the supply tone in bin 800 of 2048
.param ftone='3/(2048*tper)' fsupply=10meg
vinp inp_source 0 sin(0.70 {0.25*fullscale} {ftone})
vinn inn_source 0 sin(0.70 {-0.25*fullscale} {ftone})

.csparam supply_tone={fsupply}

.control
set num_threads=1
let supply_level = @vdda[dc]
alter @vdda[sin] = [ $&supply_level 0.01 $&supply_tone ]
save v(bs) v(vdda) v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
tran 0.5n 85.05u 0 2n
linearize v(bs) v(vdda) v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bs)
wrdata supply.txt v(vdda)
wrdata bias.txt v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
.endc
.end
