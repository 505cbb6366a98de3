dsm_power: supply power of the modulator over 128 cycles after 64, the larger of the two ranges
.include modulator.inc

vinp inp_source 0 0.70
vinn inn_source 0 0.70

.control
save i(vdda) v(vdda_source) v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
tran 0.5n 7.6u 0 2n
meas tran current_a avg i(vdda) from=2.5u to=7.5u
meas tran supply_a avg v(vdda_source) from=2.5u to=7.5u
let power_a_uw = -current_a*supply_a*1e6
set range_a_plot = $curplot
linearize v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
set wr_singlescale
set wr_vecnames
wrdata bias_a.txt v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
alterparam range_b=1
reset
tran 0.5n 7.6u 0 2n
meas tran current_b avg i(vdda) from=2.5u to=7.5u
meas tran supply_b avg v(vdda_source) from=2.5u to=7.5u
let power_b_uw = -current_b*supply_b*1e6
set range_b_plot = $curplot
linearize v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
wrdata bias_b.txt v(xdsm.xfront.vbn) v(xdsm.xfront.vbp) v(xdsm.xfront.vbd) v(xdsm.xfront.vbl) v(xdsm.xfront.vbla) v(xdsm.xfront.vcm1) v(xdsm.xfront.vcm2)
let power_a_uw = {$range_a_plot}.power_a_uw
let power_b_uw = {$range_b_plot}.power_b_uw
let power_uw = power_a_uw
if power_b_uw > power_a_uw
  let power_uw = power_b_uw
end
print power_a_uw power_b_uw power_uw
.endc
.end
