DAC currents and output resistance, both codes, outputs held at the common modes

.param vcm1=0.60 vcm2=0.65

Vdda vdda 0 {vdd}
Vssa vssa 0 0

* VBD and VBDC come from the bias block, so ID1 follows the replica's full-scale current
Vrefp refp_source 0 0.85
Rrefp refp_source vrefp 1k
Vrefn refn_source 0 0.55
Rrefn refn_source vrefn 1k
Xbias vdda vssa vrefp vrefn vssa vbl vbla vbn vbp vcm1x vcm2x vbd vbdc bias

* switch drive through the input impedance
Vdp dpin 0 {vdd}
Vdn dnin 0 0
Rdp dpin dp 1k
Cdp dp 0 1p
Rdn dnin dn 1k
Cdn dn 0 1p

Vdac vdac 0 {vdd}
X1 vdac vssa dp dn dp dn o1p o1n o2p o2n vbd vbdc dac

V1p o1p 0 {vcm1}
V1n o1n 0 {vcm1}
V2p o2p 0 {vcm2}
V2n o2n 0 {vcm2}

.control
set num_threads=1
set rmin = 1e9
op
let vddval = v(vdda)
set vddval = "$&vddval"
let supply_ua = -i(vdac) * 1e6
echo "dac_supply_ua = $&supply_ua"
let vbd_v = v(vbd)
let vbdc_v = v(vbdc)
echo "vbd = $&vbd_v"
echo "vbdc = $&vbdc_v"
let ifs = 2*@n.xbias.xmd.nsg13_lv_nmos[ids]*1e6
echo "ifs_ua = $&ifs"

foreach code dp dn
  if "$code" = "dn"
    alter vdp dc = 0
    alter vdn dc = $vddval
    op
  end
  let id1 = (i(v1p) - i(v1n)) / 2 * 1e6
  let id2 = (i(v2p) - i(v2n)) / 2 * 1e6
  let cm1 = (i(v1p) + i(v1n)) * 1e6
  let cm2 = (i(v2p) + i(v2n)) * 1e6
  echo "id1_{$code}_ua = $&id1"
  echo "id2_{$code}_ua = $&id2"
  echo "cm1_{$code}_ua = $&cm1"
  echo "cm2_{$code}_ua = $&cm2"

  * worst slope of each output over its swing
  dc v1p 0.538 0.662 0.031
  let slope = abs(deriv(i(v1p)))
  let rout = 1e-6 / vecmax(slope)
  echo "rout_o1p_{$code}_mohm = $&rout"
  if rout < $rmin
    set rmin = "$&rout"
  end
  dc v1n 0.538 0.662 0.031
  let slope = abs(deriv(i(v1n)))
  let rout = 1e-6 / vecmax(slope)
  echo "rout_o1n_{$code}_mohm = $&rout"
  if rout < $rmin
    set rmin = "$&rout"
  end
  dc v2p 0.46 0.84 0.095
  let slope = abs(deriv(i(v2p)))
  let rout = 1e-6 / vecmax(slope)
  echo "rout_o2p_{$code}_mohm = $&rout"
  if rout < $rmin
    set rmin = "$&rout"
  end
  dc v2n 0.46 0.84 0.095
  let slope = abs(deriv(i(v2n)))
  let rout = 1e-6 / vecmax(slope)
  echo "rout_o2n_{$code}_mohm = $&rout"
  if rout < $rmin
    set rmin = "$&rout"
  end
end
echo "rout_min_mohm = $rmin"
.endc
.end
