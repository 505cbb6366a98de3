.subckt dac VDDA VSSA DP DN DPB DNB O1P O1N O2P O2N VBD VBDC
* each sink is two halves with their own switch pair: DP and DN steer the first halves and DPB and DNB
* the second. The modulator ties DPB to DP and DNB to DN; the supply-rejection bench steers the halves
* to opposite sides, so that each integrator node sees the NRZ average: one on-drain and one off-drain
* of half width
* junction estimate for finger width wf: as = ad = wf*0.34u*(ng+1)/2, ps = pd = 2*(wf+0.34u)*(ng+1)/2

* pmos gate reference
* 0.4 unit sink, 3.0 uA
XMREF sref VBD VSSA VSSA sg13_lv_nmos w=1.6u l=4u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* cascode on vbdc
XMREFC pgate VBDC sref VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* two fingers, 1.5 uA each
XMPREF pref pgate VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* cascode, wide-swing diode
XMPREFC pgate pcas pref VDDA sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u

* pmos cascode gate
* 0.2 unit sink, 1.5 uA
XMCAS scas VBD VSSA VSSA sg13_lv_nmos w=0.8u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* cascode on vbdc
XMCASC pcas VBDC scas VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak diode, sets source vsd
XMPCAS pcas pcas VDDA VDDA sg13_lv_pmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* id1 sources
* five fingers, 7.5 uA
XMP1P a1p pgate VDDA VDDA sg13_lv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=50.04u pd=50.04u
* cascode, rout
XMP1PC O1P pcas a1p VDDA sg13_lv_pmos w=40u l=1u ng=5 as=8.16p ad=8.16p ps=50.04u pd=50.04u
* five fingers, 7.5 uA
XMP1N a1n pgate VDDA VDDA sg13_lv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=50.04u pd=50.04u
* cascode, rout
XMP1NC O1N pcas a1n VDDA sg13_lv_pmos w=40u l=1u ng=5 as=8.16p ad=8.16p ps=50.04u pd=50.04u

* id2 sources
* two fingers, 3.0 uA
XMP2P a2p pgate VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* cascode, rout
XMP2PC O2P pcas a2p VDDA sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* two fingers, 3.0 uA
XMP2N a2n pgate VDDA VDDA sg13_lv_pmos w=16u l=4u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* cascode, rout
XMP2NC O2N pcas a2n VDDA sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u

* id1 sink, 15 uA, two halves of 7.5 uA
xs1a VDDA VSSA DP DN O1P O1N VBD pgate dac_sink1
xs1b VDDA VSSA DPB DNB O1P O1N VBD pgate dac_sink1

* id2 sink, 6 uA, two halves of 3 uA
xs2a VDDA VSSA DP DN O2P O2N VBD pgate dac_sink2
xs2b VDDA VSSA DPB DNB O2P O2N VBD pgate dac_sink2
.ends dac

.subckt dac_sink1 VDDA VSSA DP DN OP ON VBD PGATE
* half of the id1 sink, 7.5 uA
* one unit (w=4u l=4u ng=2 at 7.5 uA)
XMS s VBD VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
* regulated cascode, wide for low vdsat
XMSC c g s VSSA sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u
* booster, two fingers, sets sink vds as in bias
XMB g s VSSA VSSA sg13_lv_nmos w=0.3u l=10u ng=2 as=0.0765p ad=0.0765p ps=1.47u pd=1.47u
* booster load, 0.094 uA
XMBL g PGATE VDDA VDDA sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch, small drop
XMWP OP DP c VSSA sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* switch, small drop
XMWN ON DN c VSSA sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dac_sink1

.subckt dac_sink2 VDDA VSSA DP DN OP ON VBD PGATE
* half of the id2 sink, 3 uA
* half a unit width, 0.8 by length
XMS s VBD VSSA VSSA sg13_lv_nmos w=2u l=5.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* regulated cascode, unit density
XMSC c g s VSSA sg13_lv_nmos w=6.4u l=1u ng=2 as=1.632p ad=1.632p ps=10.62u pd=10.62u
* booster, one finger
XMB g s VSSA VSSA sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* booster load, 0.047 uA
XMBL g PGATE VDDA VDDA sg13_lv_pmos w=0.25u l=4u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
* switch, small drop
XMWP OP DP c VSSA sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch, small drop
XMWN ON DN c VSSA sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dac_sink2
