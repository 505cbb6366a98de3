.subckt frontend VDDA VSSA INP INN VREFP VREFN RANGE O2P O2N DP DN DPB DNB

* first integrator: two anti-parallel 2.75 pF halves and, from each node to VSSA, 1 pF for the common
* mode, which adds 0.5 pF across, so C1 is 6 pF (6.15 pF with the plate and wire estimates below).
* The common-mode caps: above CMFB1's crossover the nodes' common mode follows VDDA (0.07 V/V at
* 100 kHz, 0.4 V/V at 7.6 MHz at tt, 1.08 V, -40 C, schematic), and the mismatch of the trim sinks XM46
* and XM47 and of the other paired devices makes a difference of it. 1 pF each takes that ripple down
* and CMFB1's crossover to about 2 MHz (phase margin near 78 degrees)
xgm1 VDDA VSSA INP INN o1p o1n vbl vbla vbn vbp vcm1 gm1
xc1a o1p o1n cap_cmim w=42.8u l=42.8u
xc1b o1n o1p cap_cmim w=42.8u l=42.8u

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
cplate1p o1p VSSA 275f
cplate1n o1n VSSA 275f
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

* integrator 1's common-mode caps, bottom plate on VSSA (see C1 above); listed last, so that the devices
* before them keep their mismatch draws
xccmp o1p VSSA cap_cmim w=25.8u l=25.8u
xccmn o1n VSSA cap_cmim w=25.8u l=25.8u

.ends frontend
