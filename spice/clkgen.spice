.subckt clkgen VDDA VSSA CLK CK CKR
* junction estimate: as=ad=wf*0.34u*(ng+1)/2, ps=pd=(wf+0.34u)*(ng+1)

* input buffer
XM1 CLKB CLK VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum l, fast edge
XM2 CLKB CLK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice nmos width
XM3 CK CLKB VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives latch clock gates
XM4 CK CLKB VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice nmos width

* retiming delay
XM5 D1 CK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on ck
XM6 D1 CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM7 D2 D1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long l for delay
XM8 D2 D1 VDDA VDDA sg13_lv_pmos w=1u l=0.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long l for delay
XM9 D3 D2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long l for delay
XM10 D3 D2 VDDA VDDA sg13_lv_pmos w=1u l=0.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long l for delay
XM11 D4 D3 VSSA VSSA sg13_lv_nmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long l for delay
XM12 D4 D3 VDDA VDDA sg13_lv_pmos w=1u l=0.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long l for delay
XM13 D5 D4 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; restores the edge
XM14 D5 D4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM15 CKR D5 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives retiming latch
XM16 CKR D5 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice nmos width
.ends clkgen
