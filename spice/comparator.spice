.subckt comparator VDDA VSSA INP INN CK CKR BS DP DN
* junction estimate: as=ad=wf*0.34u*(ng+1)/2, ps=pd=(wf+0.34u)*(ng+1)

* strongarm latch
XM1 TAIL CK VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tail switch
XM2 XN INP TAIL VSSA sg13_lv_nmos w=4u l=0.25u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; longer l, lower vt at 0.65 v
XM3 XP INN TAIL VSSA sg13_lv_nmos w=4u l=0.25u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u ; longer l, lower vt at 0.65 v
XM4 ON OP XN VSSA sg13_lv_nmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; vtn+vtp below 1.08 v at ss
XM5 OP ON XP VSSA sg13_lv_nmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; vtn+vtp below 1.08 v at ss
XM6 ON OP VDDA VDDA sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; vtn+vtp below 1.08 v at ss
XM7 OP ON VDDA VDDA sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; vtn+vtp below 1.08 v at ss
XM8 ON CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; precharge
XM9 OP CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; precharge
XM10 XN CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; precharge
XM11 XP CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; precharge

* output buffers, equal load whatever the sr state
XM12 ONB ON VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XM13 ONB ON VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM14 OPB OP VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XM15 OPB OP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM16 ONS ONB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XM17 ONS ONB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM18 OPS OPB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XM19 OPS OPB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width

* nand sr latch
XM20 Q ONS VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on latch
XM21 Q QB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on latch
XM22 Q ONS S1 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on latch
XM23 S1 QB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stacked pull-down
XM24 QB OPS VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on latch
XM25 QB Q VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on latch
XM26 QB OPS S2 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on latch
XM27 S2 Q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stacked pull-down

* retiming clock phases
XM28 CKRB CKR VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives both latches
XM29 CKRB CKR VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice nmos width

* retiming latch, transparent while ckr is high
XM30 QI QB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; isolates sr latch
XM31 QI QB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM32 L CKR QI VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pass gate
XM33 L CKRB QI VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pass gate
XM34 LB L VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XM35 LB L VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM36 LF LB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper
XM37 LF LB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper
XM38 L CKRB LF VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper gate
XM39 L CKR LF VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper gate

* second retiming latch on q, the mirror of the first: each switch driver then starts from its own latch
* through the same four stages. driven from l and lb of one latch, the dn side was a stage shorter, so
* every transition carried the same charge error whatever its direction (dac edges 108 ps apart at tt),
* and the transition density turned it into a second harmonic
XM58 QIN Q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; isolates sr latch
XM59 QIN Q VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM60 LN CKR QIN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pass gate
XM61 LN CKRB QIN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pass gate
XM62 LNB LN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XM63 LNB LN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM64 LNF LNB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper
XM65 LNF LNB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper
XM66 LN CKRB LNF VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper gate
XM67 LN CKR LNF VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper gate

* dac switch drivers, overlap high
XM40 PI LB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand to dp
XM41 PI DN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand to dp
XM42 PI LB S3 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-down
XM43 S3 DN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-down
XM44 NI LNB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand to dn
XM45 NI DP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand to dn
XM46 NI LNB S4 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-down
XM47 S4 DP VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-down
XM48 PJ PI VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XM49 PJ PI VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM50 DP PJ VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives 30 ff switch gate
XM51 DP PJ VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice nmos width
XM52 NJ NI VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XM53 NJ NI VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice nmos width
XM54 DN NJ VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives 30 ff switch gate
XM55 DN NJ VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice nmos width

* bs output buffer
XM56 BS LB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives 50 ff load
XM57 BS LB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice nmos width

* dummy of the bs buffer on lnb, with the load of bs
XM68 BSD LNB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm56
XM69 BSD LNB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm57
cbsd BSD VSSA 50f

* estimated wire load on the latch nodes, which also lets a bench's .ic reach them
cwireq Q VSSA 2f
cwireqb QB VSSA 2f
cwirel L VSSA 2f
cwirelb LB VSSA 2f
cwireln LN VSSA 2f
cwirelnb LNB VSSA 2f
.ends comparator
