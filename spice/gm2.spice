.subckt gm2 VDDA VSSA INP INN OUTP OUTN VBN VBP VCM2
* junction estimate: as=ad=wf*0.34u*(ng+1)/2, ps=pd=(wf+0.34u)*(ng+1)

* input pair
XM1 OUTN INP SP VSSA sg13_lv_nmos w=40u l=2u ng=8 as=7.65p ad=7.65p ps=48.06u pd=48.06u ; long l for low vt, weak inversion
XM2 OUTP INN SN VSSA sg13_lv_nmos w=40u l=2u ng=8 as=7.65p ad=7.65p ps=48.06u pd=48.06u ; long l for low vt, weak inversion
XR1 SP SN VSSA rppd w=1u l=54u ; sets gm2 with the pair gm

* tail sources
XM3 SP VBN VSSA VSSA sg13_lv_nmos w=10u l=2u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u ; five bias units, 10 ua
XM4 SN VBN VSSA VSSA sg13_lv_nmos w=10u l=2u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u ; five bias units, 10 ua

* loads
XM5 OUTN VBP VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u ; four bias units, 8 ua
XM6 OUTP VBP VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u ; four bias units, 8 ua
XM7 OUTN CMC VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cm trim, low gm and gate cap
XM8 OUTP CMC VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cm trim, low gm and gate cap

* cross-coupled pair
XM9 OUTN OUTP TX VSSA sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak negative conductance
XM10 OUTP OUTN TX VSSA sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak negative conductance
XM11 TX VBN VSSA VSSA sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; fifth of a unit, 0.4 ua

* cmfb2 difference pairs
XM12 TA1 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quarter unit, 0.5 ua
XM13 TA2 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quarter unit, 0.5 ua
XM14 TB1 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quarter unit, 0.5 ua
XM15 TB2 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quarter unit, 0.5 ua
XM16 DA OUTP TA1 VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sense, gate only
XM17 DB VCM2 TA2 VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; reference side
XM18 DA OUTN TB1 VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sense, gate only
XM19 DB VCM2 TB2 VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; reference side
XM20 TA1 VDDA TA2 VSSA sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; triode, wide linear range
XM21 TB1 VDDA TB2 VSSA sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; triode, wide linear range
XM22 DA DA VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode, 1 ua
XM23 DB DB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode, 1 ua

* output branch
XM24 CMC DA VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the da diode
XM25 NM DB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the db diode
XM26 NM NM VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode
XM27 CMC NM VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the nm diode

* dominant pole and zero
XR2 CMC CZ VSSA rhigh w=0.5u l=16u ; zero below crossover, short for the gm of a trim at a full unit
XM28 VDDA CZ VDDA VDDA sg13_lv_pmos w=30u l=10u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; mos cap to vdda, dominant pole, sized with xr2 for the zero
.ends gm2
