.subckt gm1 VDDA VSSA INP INN OUTP OUTN VBL VBLA VBN VBP VCM1
* junction estimate: as=ad=wf*0.34u*(ng+1)/2, ps=pd=(wf+0.34u)*(ng+1)

* input pair
XM1 drainp INP sourcep VSSA sg13_lv_nmos w=2.5u l=2.88u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; strong inversion, large area for flicker
XM2 drainn INN sourcen VSSA sg13_lv_nmos w=2.5u l=2.88u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; strong inversion, large area for flicker

* triode degeneration
XM3 sourcep INP middle VSSA sg13_lv_nmos w=2.4u l=30.8u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; triode, w/l 11 below the input
XM4 sourcen INN middle VSSA sg13_lv_nmos w=2.4u l=30.8u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; triode, w/l 11 below the input

* input-gated triode pair
XM5 sourcep INP VSSA VSSA sg13_lv_nmos w=5.1u l=48.7u ng=1 as=1.73p ad=1.73p ps=10.88u pd=10.88u ; triode, k1/k7 about 8
XM6 sourcen INN VSSA VSSA sg13_lv_nmos w=5.1u l=48.7u ng=1 as=1.73p ad=1.73p ps=10.88u pd=10.88u ; triode, k1/k7 about 8

* tails, two stacked rows of four units
XM7 sourcep VBN stackp VSSA sg13_lv_nmos w=16u l=2u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u ; stacked pair, about four units (7.4 ua at tt)
XM8 stackp VBN VSSA VSSA sg13_lv_nmos w=16u l=2u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u ; stacked for area against flicker
XM9 sourcen VBN stackn VSSA sg13_lv_nmos w=16u l=2u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u ; stacked pair, about four units (7.4 ua at tt)
XM10 stackn VBN VSSA VSSA sg13_lv_nmos w=16u l=2u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u ; stacked for area against flicker

* class-ab triode loads, one half on VBLA and one half on VBL
* The loads and their copies are 5 um long so that they need less gate drive and vbla's sink stays
* saturated at ff, 85 C, 1.08 V. 4 um costs about 4 dB of range b thd at ss_cold.
XM11 loadp VBLA VDDA VDDA sg13_lv_pmos w=8u l=5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; triode, fixed half
XM12 rangep VBL VDDA VDDA sg13_lv_pmos w=8u l=5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; triode, off in range b
XM13 loadn VBLA VDDA VDDA sg13_lv_pmos w=8u l=5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; triode, fixed half
XM14 rangen VBL VDDA VDDA sg13_lv_pmos w=8u l=5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; triode, off in range b

* load cascodes and drain level shift
XM15 drainp gatep loadp VDDA sg13_lv_pmos w=30u l=6u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u ; current density of the output cascode
XM16 drainp gatep rangep VDDA sg13_lv_pmos w=30u l=6u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u ; own cascode keeps the density in range b
XM17 drainn gaten loadn VDDA sg13_lv_pmos w=30u l=6u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u ; current density of the output cascode
XM18 drainn gaten rangen VDDA sg13_lv_pmos w=30u l=6u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u ; own cascode keeps the density in range b
XM19 VDDA drainp gatep VSSA sg13_lv_nmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=21.7u pd=21.7u ; lifts the pair drain one vgs
XM20 gatep VBN VSSA VSSA sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u ; four units, 8 ua for the cascode gate load
XM21 VDDA drainn gaten VSSA sg13_lv_nmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=21.7u pd=21.7u ; lifts the pair drain one vgs
XM22 gaten VBN VSSA VSSA sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u ; four units, 8 ua for the cascode gate load

* drain compensation: the follower and cascode form a loop that rang near 8 MHz, so the pair's
* drains carry the dominant pole. MIM to VDDA, the rail that the drains follow, so no gate leakage and no
* supply current reach the drains
XC52 drainp VDDA cap_cmim w=32u l=63u ; about 3 pf with the faster follower, 55 deg or more in gm1_loop
XC53 drainn VDDA cap_cmim w=32u l=63u ; about 3 pf with the faster follower, 55 deg or more in gm1_loop

* output copies
XM23 copyp VBLA VDDA VDDA sg13_lv_pmos w=40u l=5u ng=10 as=7.48p ad=7.48p ps=47.74u pd=47.74u ; ten load fingers, gm ratio 2.5
XM24 copyn VBLA VDDA VDDA sg13_lv_pmos w=40u l=5u ng=10 as=7.48p ad=7.48p ps=47.74u pd=47.74u ; ten load fingers, gm ratio 2.5
XM25 OUTP gatep copyp VDDA sg13_lv_pmos w=135u l=6u ng=9 as=25.5p ad=25.5p ps=153.4u pd=153.4u ; nine tenths to the output
XM26 collect gatep copyp VDDA sg13_lv_pmos w=15u l=6u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; one tenth to the common-mode copy
XM27 OUTN gaten copyn VDDA sg13_lv_pmos w=135u l=6u ng=9 as=25.5p ad=25.5p ps=153.4u pd=153.4u ; nine tenths to the output
XM28 collect gaten copyn VDDA sg13_lv_pmos w=15u l=6u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; one tenth to the common-mode copy

* common-mode feedforward sinks, cascoded
XM29 collect collect VSSA VSSA sg13_lv_nmos w=20u l=8u ng=10 as=3.74p ad=3.74p ps=25.74u pd=25.74u ; diode, long l for low noise
XM30 OUTP cascode sinkp VSSA sg13_lv_nmos w=92u l=4u ng=46 as=15.98p ad=15.98p ps=109.98u pd=109.98u ; cascode for output resistance
XM31 sinkp collect VSSA VSSA sg13_lv_nmos w=92u l=8u ng=46 as=15.98p ad=15.98p ps=109.98u pd=109.98u ; 4.6 diodes, about the whole output current
XM32 OUTN cascode sinkn VSSA sg13_lv_nmos w=92u l=4u ng=46 as=15.98p ad=15.98p ps=109.98u pd=109.98u ; cascode for output resistance
XM33 sinkn collect VSSA VSSA sg13_lv_nmos w=92u l=8u ng=46 as=15.98p ad=15.98p ps=109.98u pd=109.98u ; 4.6 diodes, about the whole output current

* sink cascode bias, tracks the collector current
XM34 mirror collect VSSA VSSA sg13_lv_nmos w=4u l=8u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; fifth of the collector diode
XM35 mirror mirror VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode
XM36 cascode mirror VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unity copy
XM37 cascode cascode cascodemid VSSA sg13_lv_nmos w=16u l=4u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u ; quarter density, room for the cascode
XM38 cascodemid cascodemid VSSA VSSA sg13_lv_nmos w=4u l=8u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; density of the sinks

* cmfb1 trim amplifier
XM39 sense OUTP cmtail VSSA sg13_lv_nmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; gate sensing
XM40 sense OUTN cmtail VSSA sg13_lv_nmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; gate sensing
XM41 VDDA VCM1 cmtail VSSA sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u ; reference, both sense devices
XM42 cmtail VBN VSSA VSSA sg13_lv_nmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; two units, 4 ua
XM43 sense sense VDDA VDDA sg13_lv_pmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; diode
XM44 trim sense VDDA VDDA sg13_lv_pmos w=4u l=2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; unity copy
XM45 trim trim VSSA VSSA sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode
XM46 OUTP trim VSSA VSSA sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trim sink, long l for output resistance
XM47 OUTN trim VSSA VSSA sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trim sink, long l for output resistance

* fixed pull-up for the trim to work against
XM48 pullp VBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; stacked pair is one unit, 2 ua
XM49 OUTP VBP pullp VDDA sg13_lv_pmos w=8u l=2u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; stacked for output resistance
XM50 pulln VBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; stacked pair is one unit, 2 ua
XM51 OUTN VBP pulln VDDA sg13_lv_pmos w=8u l=2u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; stacked for output resistance
.ends gm1
