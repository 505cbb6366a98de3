run_overload: whole modulator on transistors, half full scale, then 1.5 times full scale for 100 cycles, then half full scale
.include modulator.inc

* half full scale to cycle 192, 1.5 times full scale to cycle 292, half full scale to cycle 692
.param t_over='tfirst+192*tper' t_back='tfirst+292*tper'
.param half='0.25*fullscale' over='0.75*fullscale'
vinp inp_source 0 pwl(0 {0.70+half} {t_over} {0.70+half} {t_over+1n} {0.70+over} {t_back} {0.70+over} {t_back+1n} {0.70+half})
vinn inn_source 0 pwl(0 {0.70-half} {t_over} {0.70-half} {t_over+1n} {0.70-over} {t_back} {0.70-over} {t_back+1n} {0.70-half})

.control
set num_threads=1
save v(bs) v(xdsm.xfront.o1p) v(xdsm.xfront.o1n) v(xdsm.o2p) v(xdsm.o2n)
tran 0.5n 27.05u 0 2n
linearize v(bs) v(xdsm.xfront.o1p) v(xdsm.xfront.o1n) v(xdsm.o2p) v(xdsm.o2n)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bs)
wrdata integrators.txt v(xdsm.xfront.o1p) v(xdsm.xfront.o1n) v(xdsm.o2p) v(xdsm.o2n)
.endc
.end
