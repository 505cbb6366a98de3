.subckt dac VDDA VSSA DP DN O1P O1N O2P O2N VBD VBDC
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

* id1 sink, 15 uA from two sink units (w=4u l=4u ng=2 at 7.5 uA)
* two units
XMS1 s1 VBD VSSA VSSA sg13_lv_nmos w=8u l=4u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
* regulated cascode, wide for low vdsat
XMS1C c1 g1 s1 VSSA sg13_lv_nmos w=32u l=1u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u
* booster, four fingers, sets sink vds as in bias
XMB1 g1 s1 VSSA VSSA sg13_lv_nmos w=0.6u l=10u ng=4 as=0.1275p ad=0.1275p ps=2.45u pd=2.45u
* booster load, 0.19 uA
XMBL1 g1 pgate VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch, small drop
XMW1P O1P DP c1 VSSA sg13_lv_nmos w=4u l=0.2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
* switch, small drop
XMW1N O1N DN c1 VSSA sg13_lv_nmos w=4u l=0.2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u

* id2 sink, 6 uA
* unit width, 0.8 by length
XMS2 s2 VBD VSSA VSSA sg13_lv_nmos w=4u l=5.2u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
* regulated cascode, unit density
XMS2C c2 g2 s2 VSSA sg13_lv_nmos w=12.8u l=1u ng=4 as=2.72p ad=2.72p ps=17.7u pd=17.7u
* booster, two fingers
XMB2 g2 s2 VSSA VSSA sg13_lv_nmos w=0.3u l=10u ng=2 as=0.0765p ad=0.0765p ps=1.47u pd=1.47u
* booster load, 0.094 uA
XMBL2 g2 pgate VDDA VDDA sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch, small drop
XMW2P O2P DP c2 VSSA sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch, small drop
XMW2N O2N DN c2 VSSA sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dac
