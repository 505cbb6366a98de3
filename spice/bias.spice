.subckt bias VDDA VSSA VREFP VREFN RANGE VBL VBLA VBN VBP VCM1 VCM2 VBD VBDC
* junction estimate for finger width wf: as = ad = wf*0.34u*(ng+1)/2, ps = pd = 2*(wf+0.34u)*(ng+1)/2

* The unit current that VBN and VBP carry mixes a threshold-referenced current (0.84) with a
* constant-gm current (0.16): the first falls and the second rises with temperature and mobility, which
* holds the unit near 2 uA. gm1's linearity no longer depends on it.

* constant-gm core
* core unit, 2 uA
XMN1 cgn cgn VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* four units against r1
XMN2 cgp cgn rsrc VSSA sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
* sets the reference gm
XR1 rsrc VSSA VSSA rppd w=1u l=150u
* core unit
XMP1 cgn cgp VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* core unit, diode
XMP2 cgp cgp VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* constant-gm start-up
* pulls cgp down while cgn is low
XMS1 cgp start VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak pull-up, about 0.2 uA
XMS2 start VSSA VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* releases the start-up
XMS3 start cgn VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* threshold-referenced core, i = vgs/rt
* its vgs sets the current through rt
XMT1 ty tx VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* follower drives rt
XMT2 tp ty tx VSSA sg13_lv_nmos w=8u l=1u ng=2 as=1.7p ad=1.7p ps=11.7u pd=11.7u
* flat over temperature
XRT tx VSSA VSSA rppd w=0.5u l=346u
* diode
XMTP1 tp tp VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* copy into xmt1
XMTP2 ty tp VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* threshold-referenced start-up
* pulls tp down while tx is low
XMTS1 tp tstart VSSA VSSA sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak pull-up
XMTS2 tstart VSSA VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* releases the start-up
XMTS3 tstart tx VSSA VSSA sg13_lv_nmos w=4u l=1u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u

* mixed unit current into the vbn diode
* 0.84 of the threshold-referenced unit
XMM1 VBN tp VDDA VDDA sg13_lv_pmos w=3.54u l=2u ng=1 as=1.2p ad=1.2p ps=7.76u pd=7.76u
* 0.16 of the constant-gm unit
XMM2 VBN cgp VDDA VDDA sg13_lv_pmos w=0.68u l=2u ng=1 as=0.231p ad=0.231p ps=2.04u pd=2.04u
* bias unit, 2 uA
XMNB1 VBN VBN VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bias unit into the vbp diode
XMNB2 vbpcopy VBN VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode, holds the copy's drain at vbn
* It is wide for a low vdsat, because vbp sits only 0.1 V above vbn at ss, -40 C, 1.08 V with bcs
* passives.
XMNB2C VBP vbnc vbpcopy VSSA sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u
* bias unit, diode
XMPB2 VBP VBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* decoupling to vssa, MIM for no gate leakage on the tail bias
XCN VBN VSSA cap_cmim w=30u l=30u
* decoupling to vdda
XCP VBP VDDA cap_cmim w=30u l=30u

* cascode gate for the unit copies, one cascode vgs above vbn
* The stack is fed from vbn rather than vbp, so that the vbp branch does not wait on its own cascode
* bias at power-up.
* bias unit
XMNC1 cascodemirror VBN VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* diode
XMPC1 cascodemirror cascodemirror VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* copy into the stack
XMPC2 vbnc cascodemirror VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* diode, sized as the cascodes
XMNC2 vbnc vbnc cascodestack VSSA sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u
* diode, as xmnb1, puts the stack's foot at vbn
XMNC3 cascodestack cascodestack VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* common-mode references. VCM2's diode is fed from the constant-gm core, whose current falls where
* the diode's threshold rises. VCM1 sets integrator 1's common mode, hence the room of gm1's output
* cascodes, which is least in range B at 1.08 V and 85 C: it is fed the bias unit (VBP), which falls with
* temperature faster than the core's current, so that VCM1 stays within about 30 mV from -40 to 85 C
* (it rose 0.9 mV/K fed from the core)
* bias unit, 2 uA
XMPV1 VCM1 VBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* narrow diode, tracks vtn; W/L 0.081 sets VCM1's level, the long gate (1.1 um2) halves the threshold
* spread that a 0.15u by 1.85u diode of the same W/L gave it (7.4 mV sigma)
XMV1 VCM1 VCM1 VSSA VSSA sg13_lv_nmos w=0.3u l=3.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bias unit, 2 uA
XMPV2 VCM2 cgp VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* narrow diode, tracks vtn
XMV2 VCM2 VCM2 VSSA VSSA sg13_lv_nmos w=0.15u l=2.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* decoupling to vssa
XMCV1 VSSA VCM1 VSSA VSSA sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* decoupling to vssa
XMCV2 VSSA VCM2 VSSA VSSA sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* gm1 replica, range a, inputs on the references
* as gm1 input pair
XMR1 rdrainp VREFP rsourcep VSSA sg13_lv_nmos w=12u l=2u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
* as gm1 input pair
XMR2 rdrainn VREFN rsourcen VSSA sg13_lv_nmos w=12u l=2u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
* as gm1 input-gated pair
XMR5 rsourcep VREFP rdegenp VSSA sg13_lv_nmos w=8.64u l=3u ng=4 as=1.836p ad=1.836p ps=12.5u pd=12.5u
* as gm1 input-gated pair
XMR6 rsourcen VREFN rdegenn VSSA sg13_lv_nmos w=8.64u l=3u ng=4 as=1.836p ad=1.836p ps=12.5u pd=12.5u
* as gm1 degeneration
XRR5 rdegenp VSSA VSSA rppd w=0.5u l=75u
* as gm1 degeneration
XRR6 rdegenn VSSA VSSA rppd w=0.5u l=75u
* as gm1 tail
XMR7 rsourcep VBN rstackp VSSA sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
* as gm1 tail
XMR8 rstackp VBN VSSA VSSA sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
* as gm1 tail
XMR9 rsourcen VBN rstackn VSSA sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
* as gm1 tail
XMR10 rstackn VBN VSSA VSSA sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
* as gm1 loads, both halves on vbla
XMR11 rloadp VBLA VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* as gm1 loads, both halves on vbla
XMR12 rhalfp VBLA VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* as gm1 loads, both halves on vbla
XMR13 rloadn VBLA VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* as gm1 loads, both halves on vbla
XMR14 rhalfn VBLA VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* as gm1 load cascodes
XMR15 rdrainp rgatep rloadp VDDA sg13_lv_pmos w=30u l=4u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u
* as gm1 load cascodes
XMR16 rdrainp rgatep rhalfp VDDA sg13_lv_pmos w=30u l=4u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u
* as gm1 load cascodes
XMR17 rdrainn rgaten rloadn VDDA sg13_lv_pmos w=30u l=4u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u
* as gm1 load cascodes
XMR18 rdrainn rgaten rhalfn VDDA sg13_lv_pmos w=30u l=4u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u
* as gm1 level shift, always-on part
XMR19 VDDA rdrainp rgatep rgatep sg13_lv_nmos w=10.8u l=1u ng=8 as=2.066p ad=2.066p ps=15.21u pd=15.21u
* as gm1 level shift, switched part
XMR19S rfollowp rdrainp rgatep rgatep sg13_lv_nmos w=21.6u l=1u ng=16 as=3.902p ad=3.902p ps=28.73u pd=28.73u
* as gm1's follower switch in range a
XMR19W rfollowp VBLA VDDA VDDA sg13_lv_pmos w=4u l=1u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
* as gm1 level shift
XMR20 rgatep VBN VSSA VSSA sg13_lv_nmos w=16u l=2u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
* as gm1 level shift, always-on part
XMR21 VDDA rdrainn rgaten rgaten sg13_lv_nmos w=10.8u l=1u ng=8 as=2.066p ad=2.066p ps=15.21u pd=15.21u
* as gm1 level shift, switched part
XMR21S rfollown rdrainn rgaten rgaten sg13_lv_nmos w=21.6u l=1u ng=16 as=3.902p ad=3.902p ps=28.73u pd=28.73u
* as gm1's follower switch in range a
XMR21W rfollown VBLA VDDA VDDA sg13_lv_pmos w=4u l=1u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
* as gm1 level shift
XMR22 rgaten VBN VSSA VSSA sg13_lv_nmos w=16u l=2u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
* two copy fingers of gm1's ten, so the output difference is 4/9 of IFS
XMR23 rcopyp VBLA VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* two copy fingers of gm1's ten
XMR24 rcopyn VBLA VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* copy cascode, gm1 density
XMR25 routp rgatep rcopyp VDDA sg13_lv_pmos w=30u l=4u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u
* copy cascode, gm1 density
XMR26 routn rgaten rcopyn VDDA sg13_lv_pmos w=30u l=4u ng=2 as=7.65p ad=7.65p ps=46.02u pd=46.02u
* drain compensation, twice gm1's area, MIM to vdda: with gm1's value the load-bias loop kept 42 deg at ss_cold
XCR27 rzerop VDDA cap_cmim w=31u l=31u
* half gm1's zero resistor beside twice its MIM, so the zero sits where gm1's does
XRR27 rdrainp rzerop VSSA rppd w=0.5u l=20u
* drain compensation, twice gm1's, MIM to vdda
XCR29 rzeron VDDA cap_cmim w=31u l=31u
* half gm1's zero resistor
XRR29 rdrainn rzeron VSSA rppd w=0.5u l=20u
* gate load of the eight gm1 output-cascode fingers that the replica leaves out
XMR29 VDDA rgatep VDDA VDDA sg13_lv_pmos w=120u l=4u ng=8 as=22.95p ad=22.95p ps=138.1u pd=138.1u
* gate load of the eight gm1 output-cascode fingers that the replica leaves out
XMR30 VDDA rgaten VDDA VDDA sg13_lv_pmos w=120u l=4u ng=8 as=22.95p ad=22.95p ps=138.1u pd=138.1u

* replica outputs held near vcm1 by pmos followers, each in its own well
* follower, vhold = vcm1 - vgs
XMKF VDDA VCM1 vhold VSSA sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* half unit
XMKS vhold VBN VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds vhold against the followers' gate coupling
XMCH VSSA vhold VSSA VSSA sg13_lv_nmos w=20u l=10u ng=2 as=3.4p ad=3.4p ps=21.7u pd=21.7u
* routp one vsg above vhold
XMKP ifsnode vhold routp routp sg13_lv_pmos w=20u l=1u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u
* routn one vsg above vhold
XMKN inode vhold routn routn sg13_lv_pmos w=20u l=1u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u

* minus output subtracted from the plus output
* diode through its cascode
XMHN hsn inode VSSA VSSA sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode on vbdc
XMHNC inode VBDC hsn VSSA sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u
* copies the minus output
XMHP hsp inode VSSA VSSA sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode on vbdc
XMHPC ifsnode VBDC hsp VSSA sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u

* full-scale current diode: 4/9 of IFS at the density of the dac unit w=4u l=4u at 7.5 uA
* one finger of 1.78 um, 4/9 of the unit
XMD dsrc VBD VSSA VSSA sg13_lv_nmos w=1.78u l=4u ng=1 as=0.605p ad=0.605p ps=4.24u pd=4.24u
* regulated cascode
XMDC ifsnode VBDC dsrc VSSA sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u
* booster, two dac booster fingers
XMDB VBDC dsrc VSSA VSSA sg13_lv_nmos w=0.3u l=10u ng=2 as=0.0765p ad=0.0765p ps=1.47u pd=1.47u
* booster load, 0.094 uA
XMDBL VBDC pboost VDDA VDDA sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as the dac's pmos reference sink
XMNB nbs VBD VSSA VSSA sg13_lv_nmos w=1.6u l=4u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* cascode on vcm2, so it never starves the booster
XMNBC pboost VCM2 nbs VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* as the dac's pmos reference
XMPB pboost pboost VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u

* vbd low-pass near 75 khz: at 50 khz its settling held the start-up to 20.2 us at ff_hot
* the filter sits inside the diode loop so that gate leakage of its capacitor drops no voltage
* between md and the dac sinks
* loop compensation, to vssa
XMCI VSSA ifsnode VSSA VSSA sg13_lv_nmos w=40u l=10u ng=4 as=8.5p ad=8.5p ps=53.4u pd=53.4u
* filter resistor
XRF ifsnode VBD VSSA rhigh w=0.5u l=45u
* filter capacitor, two thirds of the first cut's: start-up 12.0 us at ff_hot
XMCF1 VSSA VBD VSSA VSSA sg13_lv_nmos w=80u l=40u ng=4 as=17p ad=17p ps=101.7u pd=101.7u
* filter capacitor
XMCF2 VSSA VBD VSSA VSSA sg13_lv_nmos w=80u l=40u ng=4 as=17p ad=17p ps=101.7u pd=101.7u

* vbla: the replica loads run at v = ir*rv on average, plus the amplifier's systematic offset
* sets v of the replica loads; rppd is flat over temperature, so range b keeps its load headroom at ss_cold
* 9 um: ir*rv is 9.5 mv at tt and the offset adds about 33 mv, so the replica loads drop 43 mv on average.
* A small drop leaves the loads more gate drive, which one half needs in range b at ss_cold, and leaves the
* input pair's drains more room in range b at 1.08 v and 85 c.
XRV VDDA vref VSSA rppd w=0.5u l=9u
* bias unit through rv
XMNR vrefcopy VBN VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode, so that v follows the unit current
XMNRC vref vbnc vrefcopy VSSA sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u
* bias unit
XMAT atail VBN VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* large overdrive, averages the two loads
XMA1 aout rloadp atail VSSA sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* large overdrive, averages the two loads
XMA2 aout rloadn atail VSSA sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reference side, two sense fingers
XMA3 aref vref atail VSSA sg13_lv_nmos w=0.6u l=10u ng=2 as=0.153p ad=0.153p ps=1.92u pd=1.92u
* diode
XMA4 aref aref VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror
XMA5 aout aref VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* triode, compensation zero
XMRZ azero VSSA aout VDDA sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* dominant pole and zero, to vdda
XMCO VDDA azero VDDA VDDA sg13_lv_pmos w=40u l=10u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
* pulls vbla up
XMAS VBLA aout VDDA VDDA sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* bias units
XMAK VBLA VBN VSSA VSSA sg13_lv_nmos w=6u l=2u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* diode keeps vbla low impedance
XMAD VBLA VBLA VDDA VDDA sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* range multiplexer
* inverter
XMRI rangeb RANGE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* inverter
XMRN rangeb RANGE VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* range a switch
XMSA VBL rangeb VBLA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* range b switch, turns the vbl half of each gm1 load off
XMSB VBL rangeb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* decoupling to vdda
XMCL VDDA VBL VDDA VDDA sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends bias
