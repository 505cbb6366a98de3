comparator and clkgen decision, retiming and output timing

* supply
Vdda vdda 0 {vdd}

* clock from a 50 ohm source, 0.5 ns edges
.param period=39.0625n
Vclk clks 0 pulse(0 {vdd} 5n 0.5n 0.5n {period/2-0.5n} {period})
Rclk clks clk 50

* differential input around vcm2, changed in the middle of each low phase
* cycles 2 to 5 are +1 mV, -1 mV, +10 mV and -10 mV
.param tc=5.25n
Vcm vcm 0 0.65
Vdif dif 0 pwl(0 -1m {tc+0.75*period} -1m {tc+0.75*period+0.2n} 1m
+ {tc+1.75*period} 1m {tc+1.75*period+0.2n} -1m
+ {tc+2.75*period} -1m {tc+2.75*period+0.2n} 10m
+ {tc+3.75*period} 10m {tc+3.75*period+0.2n} -10m)
Bp sp 0 v=v(vcm)+v(dif)/2
Bn sn 0 v=v(vcm)-v(dif)/2
Rp sp inp 1k
Rn sn inn 1k
Cp inp 0 1p
Cn inn 0 1p

X1 vdda 0 clk ck ckr clkgen
X2 vdda 0 inp inn ck ckr bs dp dn comparator

* dac switch gates and bs load
Cdp dp 0 30f
Cdn dn 0 30f
Cbs bs 0 50f

* start the latches in a known state to help the operating point
.nodeset v(x2.q)=0 v(x2.qb)={vdd} v(x2.qi)=0 v(x2.l)=0 v(x2.lb)={vdd} v(x2.lf)=0
.nodeset v(x2.qin)={vdd} v(x2.ln)={vdd} v(x2.lnb)=0 v(x2.lnf)={vdd}
.nodeset v(dp)=0 v(dn)={vdd} v(x2.pi)=0 v(x2.ni)={vdd}

* threshold for the timing measurements
Vhalf half 0 {vdd/2}

.control
set num_threads=1
save clk ck ckr bs dp dn x2.q inp inn half
tran 5p 205n

* clk, ck and ckr edges of cycles 2 to 5
meas tran tclk2 when v(clk)=v(half) rise=2
meas tran tclk3 when v(clk)=v(half) rise=3
meas tran tclk4 when v(clk)=v(half) rise=4
meas tran tclk5 when v(clk)=v(half) rise=5
meas tran tck2 when v(ck)=v(half) rise=2
meas tran tck3 when v(ck)=v(half) rise=3
meas tran tck4 when v(ck)=v(half) rise=4
meas tran tck5 when v(ck)=v(half) rise=5
meas tran tckr2 when v(ckr)=v(half) rise=2
meas tran tckr3 when v(ckr)=v(half) rise=3

* sr latch decisions
meas tran tq2 when v(x2.q)=v(half) rise=1 td=44.0625n
meas tran tq3 when v(x2.q)=v(half) fall=1 td=83.1250n
meas tran tq4 when v(x2.q)=v(half) rise=1 td=122.1875n
meas tran tq5 when v(x2.q)=v(half) fall=1 td=161.2500n

* dac driver crossings and bs
meas tran tx2 when v(dp)=v(dn) cross=1 td=44.0625n
meas tran tx3 when v(dp)=v(dn) cross=1 td=83.1250n
meas tran tb2 when v(bs)=v(half) rise=1 td=44.0625n
meas tran tb3 when v(bs)=v(half) fall=1 td=83.1250n
meas tran dpmin min v(dp) from=44.0625n to=122.1875n
meas tran cross2 find v(dp) when v(dp)=v(dn) cross=1 td=44.0625n
meas tran cross3 find v(dp) when v(dp)=v(dn) cross=1 td=83.1250n

let decide_rise = tq2-tck2
let decide_fall = tq3-tck3
let t_decide_ns = 1e9*max(decide_rise, decide_fall)
let margin_ns = 1e9*min(tckr2-tq2, tckr3-tq3)
let dac_delay_ns = 1e9*max(tx2-tclk2, tx3-tclk3)
let bs_delay_ns = 1e9*max(tb2-tclk2, tb3-tclk3)
let tau_ps = 1e12*max(decide_rise-(tq4-tck4), decide_fall-(tq5-tck5))/ln(10)
let cross_frac = min(cross2, cross3)/v(half)[0]/2
echo "t_decide_ns = $&t_decide_ns"
echo "margin_ns = $&margin_ns"
echo "dac_delay_ns = $&dac_delay_ns"
echo "bs_delay_ns = $&bs_delay_ns"
echo "tau_ps = $&tau_ps"
echo "dac_cross_fraction = $&cross_frac"
.endc
.end
