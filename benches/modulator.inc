* the modulator with its supplies, references, range pin and clock; the deck adds the inputs
.include ../spice/dsm.spice

.option reltol=1e-3 abstol=1e-12 pivrel=0.1
* the whole-modulator runs solve to 1e-3 rather than the 1e-4 of the block benches (0.61 s of CPU a
* cycle against 0.70 at 5e-4, and at every dsm_dc point the same count of ones over 256 cycles, with at
* most one bit of running difference; README, Run time), with currents to
* 1 pA (0.1 pA stopped the ss_cold, range-B, +half-scale point of dsm_dc at 94 ns with the resistor-
* degenerated gm1), a pivot of at least a tenth of its column's largest, the bias placed last in the front end,
* and a 2 ns step ceiling on .tran: a 1 ns ceiling (at 5e-4) took the crossing ss_cold_bcs through but stopped a
* range-B point of dsm_dc at ss_cold instead (README, Run time). python3 -m model runs a deck that still stops
* again at half the ceiling, at most twice
* at a 1.08 V supply the truncation error is held to trtol 1, a seventh of ngspice's default, which keeps
* the steps short through the comparator's regeneration, slowest at the low supply: at 7, four of eight
* ss_cold points of dsm_dc stopped; the stop examined point by point came 1 ns after a rising edge, after
* the steps had grown to 70 to 90 ps while the latch regenerated; at 1, all 16 ss_cold points ran through
* (Design failures, Timestep too small at ss_cold). At 1.2 and 1.32 V the default stays: fourteen tt and
* eight ff_hot points of dsm_dc ran through at 7, and trtol 1 costs 1.03 s of CPU a cycle against 0.65,
* which the tone's 2176 cycles at tt cannot afford in CI
* range B is held to trtol 1 as well: at 7 the tt, +half-scale point of dsm_dc stopped at 4.3 us once
* the drain followers had their bodies on their sources (Design failures, Timestep too small in range B)
.csparam supply_for_trtol={vdd}
.csparam range_for_trtol={range_b}
* one thread a run: ngspice's own threads doubled the CPU time of a run and slowed every run when the
* runs of a signoff run shared the cores
.control
set num_threads=1
if supply_for_trtol < 1.1
  option trtol=1
end
if range_for_trtol > 0.5
  option trtol=1
end
.endc
* ngspice's OSDI load starts the models (PSP 103, R3-CMC) from the previous Newton iterate, and after a
* failed solve that iterate is the failed one, so one diverged solve can leave every later attempt
* starting from nonsense or NaN: at ss_cold in range B the direct operating-point solve ended in NaN and
* gmin and source stepping then failed from it; noopiter goes straight to gmin stepping
.option noopiter
* the operating point starts from the bias cell's own at tt: without it the ss_cold operating points in
* range A failed at 5e-4
.nodeset v(xdsm.xfront.xbias.cgn)=0.33 v(xdsm.xfront.xbias.cgp)=0.7 v(xdsm.xfront.xbias.start)=0.006
.nodeset v(xdsm.xfront.xbias.tp)=0.7 v(xdsm.xfront.xbias.tx)=0.31 v(xdsm.xfront.xbias.tstart)=0.004
.nodeset v(xdsm.xfront.vbn)=0.33

.param tper=39.0625n tfirst=5n range_b=0
.param fullscale='0.30/(1+range_b)'

xdsm vdda 0 inp inn vrefp vrefn range clk bs dsm
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 1
vrefp vrefp_source 0 0.85
rrefp vrefp_source vrefp 1k
vrefn vrefn_source 0 0.55
rrefn vrefn_source vrefn 1k
vrange range_source 0 {range_b*vdd}
rrange range_source range 1k
* the clock of pulse(0 {vdd} {tfirst} 0.5n 0.5n {tper/2-0.5n} {tper}), each 0.5 ns edge drawn as five
* straight pieces: every corner is a breakpoint, which keeps each time step inside a fifth of an edge;
* the runs that stopped at 2.9 to 7.4 us had stopped 0.15 to 0.3 ns into an edge, and with the pieces
* they ran through
vclk clk_source 0 pwl(0 0 {tfirst} {0} {tfirst+1*0.1n} {0.2*vdd} {tfirst+2*0.1n} {0.4*vdd} {tfirst+3*0.1n} {0.6*vdd} {tfirst+4*0.1n} {0.8*vdd} {tfirst+5*0.1n} {1*vdd} {tfirst+tper/2} {vdd} {tfirst+tper/2+1*0.1n} {0.8*vdd} {tfirst+tper/2+2*0.1n} {0.6*vdd} {tfirst+tper/2+3*0.1n} {0.4*vdd} {tfirst+tper/2+4*0.1n} {0.2*vdd} {tfirst+tper/2+5*0.1n} {0*vdd} {tfirst+tper} {0}) r={tfirst}
rclk clk_source clk 50

* input source impedance
rinp inp_source inp 1k
cinp inp 0 1p
rinn inn_source inn 1k
cinn inn 0 1p

* BS drives the decimator's input and a short wire
cbs bs 0 50f

* latches start in a defined state rather than metastable, and the integrators at their common modes:
* left free, the operating point rails both integrators against the held DAC code, and the biases then
* take microseconds to recover from the gate currents of that state
.ic v(xdsm.xcmp.q)={vdd} v(xdsm.xcmp.qb)=0 v(xdsm.xcmp.l)={vdd} v(xdsm.xcmp.lb)=0
.ic v(xdsm.xcmp.ln)=0 v(xdsm.xcmp.lnb)={vdd}
.ic v(xdsm.xfront.o1p)=0.6 v(xdsm.xfront.o1n)=0.6 v(xdsm.o2p)=0.65 v(xdsm.o2n)=0.65
