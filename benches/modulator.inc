* the modulator with its supplies, references, range pin and clock; the deck adds the inputs
.include ../spice/dsm.spice

.option reltol=5e-4 abstol=1e-13 pivrel=0.1
* the whole-modulator runs solve to 5e-4 rather than the 1e-4 of the block benches, with a 2 ns step
* ceiling on .tran and currents to 0.1 pA; at 1e-3, and at 1e-4 in one run at ff_hot, the transient
* stopped on a timestep too small at the first node of the matrix; a pivot of at least a tenth of its
* column's largest and the bias placed last in the front end took most of those runs through, not
* dsm_tone, which still stops at 72.5 us (README, Run time)
* the operating point starts from the bias cell's own at tt: without it the ss_cold operating points in
* range A failed at 5e-4; in range B at ss_cold they fail with it (signoff/pending)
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
vclk clk_source 0 pulse(0 {vdd} {tfirst} 0.5n 0.5n {tper/2-0.5n} {tper})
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
.ic v(xdsm.xfront.o1p)=0.6 v(xdsm.xfront.o1n)=0.6 v(xdsm.o2p)=0.65 v(xdsm.o2n)=0.65
