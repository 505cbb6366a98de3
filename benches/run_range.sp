run_range: whole modulator on transistors at 0.075 V differential, RANGE raised to VDD at cycle 192 while the loop runs
.include modulator.inc

* a quarter of range A's full scale, half of range B's
vinp inp_source 0 0.7375
vinn inn_source 0 0.6625

* RANGE rises in the low phase of cycle 192, through rrange's 1 kOhm as before
.csparam t_range={tfirst+192*tper+28n}

.control
set num_threads=1
* the run starts in range A, so modulator.inc's range rule leaves trtol at 7; range B needs trtol 1
* (Design failures, Timestep too small in range B), and the whole run is held to it
option trtol=1
let range_high = @vdda[dc]
let range_edge = t_range + 1n
alter @vrange[pwl] = [ 0 0 $&t_range 0 $&range_edge $&range_high ]
save v(bs) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(range)
* steps of at most 1 ns: with 2 ns the run stopped in range A at 4.89 us on a timestep too small at
* gm1's degenn, at trtol 1 and at 7 alike (Design failures)
tran 0.5n 20.02u 0 1n
linearize v(bs) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(range)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bs)
wrdata bias.txt v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(range)
.endc
.end
