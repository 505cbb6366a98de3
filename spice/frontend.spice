.subckt frontend VDDA VSSA INP INN VREFP VREFN RANGE O2P O2N DP DN DPB DNB

* first integrator: C1 = 6 pF from two anti-parallel 3 pF halves
xgm1 VDDA VSSA INP INN o1p o1n vbl vbla vbn vbp vcm1 gm1
xc1a o1p o1n cap_cmim w=44.7u l=44.7u
xc1b o1n o1p cap_cmim w=44.7u l=44.7u

* second integrator: C2 = 1 pF
xgm2 VDDA VSSA o1p o1n O2P O2N vbn vbp vcm2 gm2
xc2a O2P O2N cap_cmim w=18.3u l=18.3u
xc2b O2N O2P cap_cmim w=18.3u l=18.3u

* feedback currents
xdac VDDA VSSA DP DN DPB DNB o1p o1n O2P O2N vbd vbdc dac

* bias, references and full-scale current; listed after the blocks that it feeds, which puts its nodes
* last in ngspice's matrix: listed first, more of the whole-modulator runs stopped on a timestep too small
xbias VDDA VSSA VREFP VREFN RANGE vbl vbla vbn vbp vcm1 vcm2 vbd vbdc bias

* estimated loads until layout: the kit's MIM model has no plate parasitics, so each bottom plate
* carries 10% of its half to the substrate, and every routed net about 20 fF
cplate1p o1p VSSA 300f
cplate1n o1n VSSA 300f
cplate2p O2P VSSA 50f
cplate2n O2N VSSA 50f
cwire1p o1p VSSA 20f
cwire1n o1n VSSA 20f
cwire2p O2P VSSA 20f
cwire2n O2N VSSA 20f
cwiredp DP VSSA 20f
cwiredn DN VSSA 20f
cwirevbd vbd VSSA 20f
cwirevbl vbl VSSA 20f

.ends frontend
