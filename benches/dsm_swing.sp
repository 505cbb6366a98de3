dsm_swing: integrator swings and gm2 tail headroom of the whole modulator with a -6 dBFS tone at 100 kHz
.include modulator.inc

.param ftone=100k
vinp inp_source 0 sin(0.70 {0.25*fullscale} {ftone})
vinn inn_source 0 sin(0.70 {-0.25*fullscale} {ftone})

.control
save v(bs) v(xdsm.xfront.o1p) v(xdsm.xfront.o1n) v(xdsm.o2p) v(xdsm.o2n) v(xdsm.xfront.xgm2.sp) v(xdsm.xfront.xgm2.sn) v(vdda)
tran 0.5n 12.56u 0 2n
meas tran o1p_max max v(xdsm.xfront.o1p) from=2.5u to=12.5u
meas tran o1p_min min v(xdsm.xfront.o1p) from=2.5u to=12.5u
meas tran o1n_max max v(xdsm.xfront.o1n) from=2.5u to=12.5u
meas tran o1n_min min v(xdsm.xfront.o1n) from=2.5u to=12.5u
meas tran o2p_max max v(xdsm.o2p) from=2.5u to=12.5u
meas tran o2p_min min v(xdsm.o2p) from=2.5u to=12.5u
meas tran o2n_max max v(xdsm.o2n) from=2.5u to=12.5u
meas tran o2n_min min v(xdsm.o2n) from=2.5u to=12.5u
meas tran tailp_min min v(xdsm.xfront.xgm2.sp) from=2.5u to=12.5u
meas tran tailn_min min v(xdsm.xfront.xgm2.sn) from=2.5u to=12.5u
meas tran supply avg v(vdda) from=2.5u to=12.5u
let v1_max_mv = 1000*max(o1p_max - o1n_min, o1n_max - o1p_min)
let v2_max_mv = 1000*max(o2p_max - o2n_min, o2n_max - o2p_min)
let gm2_load_room_mv = 1000*(supply - max(o2p_max, o2n_max))
let gm2_tail_min_mv = 1000*min(tailp_min, tailn_min)
print v1_max_mv v2_max_mv gm2_load_room_mv gm2_tail_min_mv
.endc
.end
