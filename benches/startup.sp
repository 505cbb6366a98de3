Bias start-up from a supply ramp, range A then range B

.param range_b=0

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdda 1
Vssa vssa 0 0

* references and range pin through their source impedances
Vrefp refp_source 0 0.85
Rrefp refp_source vrefp 1k
Crefp vrefp 0 1p
Vrefn refn_source 0 0.55
Rrefn refn_source vrefn 1k
Crefn vrefn 0 1p
Vrange range_source 0 pwl(0 0 10u {range_b*vdd})
Rrange range_source range 1k
Crange range 0 1p

X1 vdda vssa vrefp vrefn range vbl vbla vbn vbp vcm1 vcm2 vbd vbdc bias

* dac as the load of vbd and vbdc, outputs held at the common modes
Vdp dp 0 pwl(0 0 10u {vdd})
Vdn dn 0 0
X2 vdda vssa dp dn dp dn o1p o1n o2p o2n vbd vbdc dac
Vo1p o1p 0 0.60
Vo1n o1n 0 0.60
Vo2p o2p 0 0.65
Vo2n o2n 0 0.65

* gm1 and gm2 themselves load the biases; inputs at their common modes, outputs held
Vin in_source 0 0.70
Rinp in_source inp 1k
Cinp inp 0 1p
Rinn in_source inn 1k
Cinn inn 0 1p
X3 vdda vssa inp inn g1p g1n vbl vbla vbn vbp vcm1 gm1
Vg1p g1p 0 0.60
Vg1n g1n 0 0.60
X4 vdda vssa g1p g1n g2p g2n vbn vbp vcm2 gm2
Vg2p g2p 0 0.65
Vg2n g2n 0 0.65

* bias currents, each through a unit mirror device and a 0 V source
XMBN dbn vbn vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmbn vdda dbn 0
XMBP dbp vbp vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmbp dbp 0 0
XMBD dbd vbd vssa vssa sg13_lv_nmos w=4u l=4u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
Vmbd vdda dbd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(vbl) v(vbla) v(vcm1) v(vcm2) v(vbdc) i(vmbn) i(vmbp) i(vmbd) i(vo1p) i(vo1n)

* range a
tran 10n 40u
linearize
let vddfinal = v(vdda)[length(v(vdda)) - 1]
let ibn_a = i(vmbn)
let ibp_a = -i(vmbp)
let ibd_a = i(vmbd)
let id1_a = (i(vo1n) - i(vo1p)) / 2
let vbl_a = v(vbl)
let vbla_a = v(vbla)
let vcm1_a = v(vcm1)
let vcm2_a = v(vcm2)
let vbdc_a = v(vbdc)
set first = $curplot

* range b, the range pin rising with the supply
alter @vrange[pwl] = [ 0 0 10u $&vddfinal ]
tran 10n 40u
linearize
let ibn_b = i(vmbn)
let ibp_b = -i(vmbp)
let ibd_b = i(vmbd)
let id1_b = (i(vo1n) - i(vo1p)) / 2
let vbl_b = v(vbl)
let vbla_b = v(vbla)
let vcm1_b = v(vcm1)
let vcm2_b = v(vcm2)
let vbdc_b = v(vbdc)

wrdata startup.txt {$first}.ibn_a {$first}.ibp_a {$first}.ibd_a {$first}.id1_a {$first}.vbl_a {$first}.vbla_a {$first}.vcm1_a {$first}.vcm2_a {$first}.vbdc_a ibn_b ibp_b ibd_b id1_b vbl_b vbla_b vcm1_b vcm2_b vbdc_b
.endc
.end
