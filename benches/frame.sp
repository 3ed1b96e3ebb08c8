prism-tap frame: decap site capacitance, snubber resistance and pad capacitance of tap_frame alone
* written by tools/frame_schematic.py from layout/plan.py
* Each site is driven at its top net with its bottom net grounded. The snubber node is probed,
* so the units' capacitance and the snubber's series resistance come apart: with v the snubber
* node and i the site current, the snubber cap is -re(i)/(w im(v)) and the units' capacitance
* im(i)/w less that cap times re(v). Each feed resistor is driven at its end a. Then every pad
* and plate is driven with the sites at rest, except the plate gnd, which ngspice takes for
* node 0.

.param sites_ac=1 metal_ac=0
vtop_vb1 vb1_top 0 dc 0 ac {sites_ac}
vbot_vb1 vb1_bot 0 dc 0
vtop_vcas1 vcas1_top 0 dc 0 ac {sites_ac}
vbot_vcas1 vcas1_bot 0 dc 0
vtop_vcc1 vcc1_top 0 dc 0 ac {sites_ac}
vbot_vcc1 vcc1_bot 0 dc 0
vtop_vb3 vb3_top 0 dc 0 ac {sites_ac}
vbot_vb3 vb3_bot 0 dc 0
vtop_vcas2 vcas2_top 0 dc 0 ac {sites_ac}
vbot_vcas2 vcas2_bot 0 dc 0
vtop_vcc2 vcc2_top 0 dc 0 ac {sites_ac}
vbot_vcc2 vcc2_bot 0 dc 0
vtop_vcc_core vcc_core_top 0 dc 0 ac {sites_ac}
vbot_vcc_core vcc_core_bot 0 dc 0
vtop_vcc_pad vcc_pad_top 0 dc 0 ac {sites_ac}
vbot_vcc_pad vcc_pad_bot 0 dc 0
vmetal_rf_in rf_in 0 dc 0 ac {metal_ac}
vmetal_rf_out rf_out 0 dc 0 ac {metal_ac}
vmetal_vcc vcc 0 dc 0 ac {metal_ac}
vmetal_vdd_dig vdd_dig 0 dc 0 ac {metal_ac}
vmetal_test test 0 dc 0 ac {metal_ac}
vmetal_iref iref 0 dc 0 ac {metal_ac}
vmetal_gnd_o gnd_o 0 dc 0 ac {metal_ac}
vmetal_gnd_s1 gnd_s1 0 dc 0 ac {metal_ac}
vmetal_gnd_s2 gnd_s2 0 dc 0 ac {metal_ac}
vfeed_r_feed1 r_feed1_a 0 dc 0 ac {sites_ac}
vend_r_feed1 r_feed1_b 0 dc 0
vsub sub 0 dc 0
xframe rf_in rf_out vcc vdd_dig sub test iref 0 gnd_o gnd_s1 gnd_s2 vb1_top vb1_bot vcas1_top vcas1_bot vcc1_top vcc1_bot vb3_top vb3_bot vcas2_top vcas2_bot vcc2_top vcc2_bot vcc_core_top vcc_core_bot vcc_pad_top vcc_pad_bot r_feed1_a r_feed1_b tap_frame

.control
set num_threads=1
ac dec 1 1g 100g
let w1 = 2*pi*frequency[0]
let w2 = 2*pi*frequency[2]
let i_vb3 = -i(vtop_vb3)
let v_vb3 = v(xframe.vb3_snub)
let cs_vb3 = -real(i_vb3[0])/(w1*imag(v_vb3[0]))
let cu_vb3 = imag(i_vb3[0])/w1 - cs_vb3*real(v_vb3[0])
let snub_ohm_vb3 = real((1 - v_vb3[2])/(i_vb3[2] - j(w2*real(cu_vb3))))
let i_vcc2 = -i(vtop_vcc2)
let v_vcc2 = v(xframe.vcc2_snub)
let cs_vcc2 = -real(i_vcc2[0])/(w1*imag(v_vcc2[0]))
let cu_vcc2 = imag(i_vcc2[0])/w1 - cs_vcc2*real(v_vcc2[0])
let snub_ohm_vcc2 = real((1 - v_vcc2[2])/(i_vcc2[2] - j(w2*real(cu_vcc2))))
let i_vcc_pad = -i(vtop_vcc_pad)
let v_vcc_pad = v(xframe.vcc_pad_snub)
let cs_vcc_pad = -real(i_vcc_pad[0])/(w1*imag(v_vcc_pad[0]))
let cu_vcc_pad = imag(i_vcc_pad[0])/w1 - cs_vcc_pad*real(v_vcc_pad[0])
let snub_ohm_vcc_pad = real((1 - v_vcc_pad[2])/(i_vcc_pad[2] - j(w2*real(cu_vcc_pad))))
let cu_vb1 = imag(-i(vtop_vb1)[0])/w1
let cu_vcas1 = imag(-i(vtop_vcas1)[0])/w1
let cu_vcc1 = imag(-i(vtop_vcc1)[0])/w1
let cu_vcas2 = imag(-i(vtop_vcas2)[0])/w1
let cu_vcc_core = imag(-i(vtop_vcc_core)[0])/w1
let site_pf_vb1 = real(cu_vb1)*1e12
print site_pf_vb1
let site_pf_vcas1 = real(cu_vcas1)*1e12
print site_pf_vcas1
let site_pf_vcc1 = real(cu_vcc1)*1e12
print site_pf_vcc1
let site_pf_vcas2 = real(cu_vcas2)*1e12
print site_pf_vcas2
let site_pf_vcc2 = real(cu_vcc2)*1e12
print site_pf_vcc2
let site_pf_vcc_core = real(cu_vcc_core)*1e12
print site_pf_vcc_core
let site_pf_vcc_pad = real(cu_vcc_pad)*1e12
print site_pf_vcc_pad
let site_pf = site_pf_vb1
if site_pf_vcas1 lt site_pf
  let site_pf = site_pf_vcas1
end
if site_pf_vcc1 lt site_pf
  let site_pf = site_pf_vcc1
end
if site_pf_vcc2 lt site_pf
  let site_pf = site_pf_vcc2
end
if site_pf_vcc_core lt site_pf
  let site_pf = site_pf_vcc_core
end
print site_pf
let feed_ohm_r_feed1 = 1/real(-i(vfeed_r_feed1)[0])
print feed_ohm_r_feed1
let snub_ohm_min = snub_ohm_vb3
let snub_ohm_max = snub_ohm_vb3
if snub_ohm_vcc2 lt snub_ohm_min
  let snub_ohm_min = snub_ohm_vcc2
end
if snub_ohm_vcc2 gt snub_ohm_max
  let snub_ohm_max = snub_ohm_vcc2
end
if snub_ohm_vcc_pad lt snub_ohm_min
  let snub_ohm_min = snub_ohm_vcc_pad
end
if snub_ohm_vcc_pad gt snub_ohm_max
  let snub_ohm_max = snub_ohm_vcc_pad
end
print snub_ohm_vb3
print snub_ohm_vcc2
print snub_ohm_vcc_pad
print snub_ohm_min
print snub_ohm_max

alterparam sites_ac=0
alterparam metal_ac=1
reset
ac lin 1 1g 1g
let metal_ff_rf_in = imag(-i(vmetal_rf_in))/(2*pi*1e9)*1e15
print metal_ff_rf_in
let metal_ff_rf_out = imag(-i(vmetal_rf_out))/(2*pi*1e9)*1e15
print metal_ff_rf_out
let metal_ff_vcc = imag(-i(vmetal_vcc))/(2*pi*1e9)*1e15
print metal_ff_vcc
let metal_ff_vdd_dig = imag(-i(vmetal_vdd_dig))/(2*pi*1e9)*1e15
print metal_ff_vdd_dig
let metal_ff_test = imag(-i(vmetal_test))/(2*pi*1e9)*1e15
print metal_ff_test
let metal_ff_iref = imag(-i(vmetal_iref))/(2*pi*1e9)*1e15
print metal_ff_iref
let metal_ff_gnd_o = imag(-i(vmetal_gnd_o))/(2*pi*1e9)*1e15
print metal_ff_gnd_o
let metal_ff_gnd_s1 = imag(-i(vmetal_gnd_s1))/(2*pi*1e9)*1e15
print metal_ff_gnd_s1
let metal_ff_gnd_s2 = imag(-i(vmetal_gnd_s2))/(2*pi*1e9)*1e15
print metal_ff_gnd_s2
.endc
.end
