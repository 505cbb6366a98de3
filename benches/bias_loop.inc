* bias cell with one loop opened, its references, range pin and the loads of the other blocks
vdda vdda 0 {vdd}
vrefp vrefp_source 0 0.85
rrefp vrefp_source vrefp 1k
crefp vrefp 0 1p
vrefn vrefn_source 0 0.55
rrefn vrefn_source vrefn 1k
crefn vrefn 0 1p
vrange range 0 {{range_b}*vdd}

xbias vdda 0 vrefp vrefn range vbl vbla vbn vbp vcm1 vcm2 vbd vbdc {drive} loop_gate bias_open

* the dac on vbd and vbdc, outputs held at the common modes
xdac vdda 0 0 vdda 0 vdda o1p o1n o2p o2n vbd vbdc dac
vo1p o1p 0 0.60
vo1n o1n 0 0.60
vo2p o2p 0 0.65
vo2n o2n 0 0.65

* gate loads of gm1, gm2 and the comparator
xloadbn 0 vbn 0 0 sg13_lv_nmos w=13u l=13u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u
xloadbp vdda vbp vdda vdda sg13_lv_pmos w=13u l=13u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u
xloadbl vdda vbl vdda vdda sg13_lv_pmos w=16u l=4u ng=4 as=2.04p ad=2.04p ps=13.02u pd=13.02u
xloadbla vdda vbla vdda vdda sg13_lv_pmos w=96u l=4u ng=24 as=7.48p ad=7.48p ps=47.74u pd=47.74u
xloadcm1 0 vcm1 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xloadcm2 0 vcm2 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=1.7p ad=1.7p ps=11.7u pd=11.7u
