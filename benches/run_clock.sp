run_clock: whole modulator on transistors at half full scale, the clock held low for 256 cycles (10 us) from cycle 192
.include modulator.inc

vinp inp_source 0 {0.70+0.25*fullscale}
vinn inn_source 0 {0.70-0.25*fullscale}

* clock hold: a conductance of 10 S pulls CLK low against rclk's 50 Ohm (2.4 mV while the source is
* high); it ramps in over 2 ns in the low phase of cycle 192 and out in that of cycle 448, where CLK
* is already low, so neither ramp makes an edge; edges 193 to 448 are missing
.param t_hold='tfirst+192*tper+28n'
vhold hold 0 pwl(0 0 {t_hold} 0 {t_hold+2n} 1 {t_hold+256*tper} 1 {t_hold+256*tper+2n} 0)
bhold clk 0 i=10*v(hold)*v(clk)

.control
set num_threads=1
save v(bs) v(clk) v(xdsm.xfront.o1p) v(xdsm.xfront.o1n) v(xdsm.o2p) v(xdsm.o2n)
tran 0.5n 33.2u 0 2n
linearize v(bs) v(clk) v(xdsm.xfront.o1p) v(xdsm.xfront.o1n) v(xdsm.o2p) v(xdsm.o2n)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bs)
wrdata clock.txt v(clk)
wrdata integrators.txt v(xdsm.xfront.o1p) v(xdsm.xfront.o1n) v(xdsm.o2p) v(xdsm.o2n)
.endc
.end
