prism-tap frame: decap site capacitance, snubber resistance and pad capacitance of tap_frame alone
* written by tools/frame_schematic.py from layout/plan.py
* Each site is driven at its top net with its bottom net, or the plane it stands on, grounded.
* The snubber node is probed,
* so the units' capacitance and the snubber's series resistance come apart: with v the snubber
* node and i the site current, the snubber cap is -re(i)/(w im(v)) and the units' capacitance
* im(i)/w less that cap times re(v). Each feed resistor is driven at its end a. Then every pad
* and plate is driven with the sites at rest, except the plate gnd, which ngspice takes for
* node 0.

.param sites_ac=1 metal_ac=0
vtop_vb1 vb1_top 0 dc 0 ac {sites_ac}
vtop_vcc1 vcc1_top 0 dc 0 ac {sites_ac}
vtop_vcas1 vcas1_top 0 dc 0 ac {sites_ac}
vtop_vb3 vb3_top 0 dc 0 ac {sites_ac}
vtop_vcc2 vcc2_top 0 dc 0 ac {sites_ac}
vtop_vcc_core vcc_core_top 0 dc 0 ac {sites_ac}
vtop_vcc_pad vcc_pad_top 0 dc 0 ac {sites_ac}
vmetal_rf_in rf_in 0 dc 0 ac {metal_ac}
vmetal_rf_out rf_out 0 dc 0 ac {metal_ac}
vmetal_vcc vcc 0 dc 0 ac {metal_ac}
vmetal_vdd_dig vdd_dig 0 dc 0 ac {metal_ac}
vmetal_test test 0 dc 0 ac {metal_ac}
vmetal_iref iref 0 dc 0 ac {metal_ac}
vmetal_gnd_s1 gnd_s1 0 dc 0 ac {metal_ac}
vmetal_gnd_s2 gnd_s2 0 dc 0 ac {metal_ac}
vmetal_gnd_o gnd_o 0 dc 0 ac {metal_ac}
vfeed_r_feed1 r_feed1_a 0 dc 0 ac {sites_ac}
vend_r_feed1 r_feed1_b 0 dc 0
vsub sub 0 dc 0
xframe rf_in rf_out vcc vdd_dig sub test iref 0 gnd_s1 gnd_s2 gnd_o vb1_top vcc1_top vcas1_top vb3_top vcc2_top vcc_core_top vcc_pad_top r_feed1_a r_feed1_b tap_frame

.control
set num_threads=1
ac dec 1 1g 100g
let w1 = 2*pi*frequency[0]
let w2 = 2*pi*frequency[2]
let i_vcas1 = -i(vtop_vcas1)
let v_vcas1 = v(xframe.vcas1_snub)
let cs_vcas1 = -real(i_vcas1[0])/(w1*imag(v_vcas1[0]))
let cu_vcas1 = imag(i_vcas1[0])/w1 - cs_vcas1*real(v_vcas1[0])
let snub_ohm_vcas1 = real((1 - v_vcas1[2])/(i_vcas1[2] - j(w2*real(cu_vcas1))))
let i_vcc_pad = -i(vtop_vcc_pad)
let v_vcc_pad = v(xframe.vcc_pad_snub)
let cs_vcc_pad = -real(i_vcc_pad[0])/(w1*imag(v_vcc_pad[0]))
let cu_vcc_pad = imag(i_vcc_pad[0])/w1 - cs_vcc_pad*real(v_vcc_pad[0])
let snub_ohm_vcc_pad = real((1 - v_vcc_pad[2])/(i_vcc_pad[2] - j(w2*real(cu_vcc_pad))))
let cu_vb1 = imag(-i(vtop_vb1)[0])/w1
let cu_vcc1 = imag(-i(vtop_vcc1)[0])/w1
let cu_vb3 = imag(-i(vtop_vb3)[0])/w1
let cu_vcc2 = imag(-i(vtop_vcc2)[0])/w1
let cu_vcc_core = imag(-i(vtop_vcc_core)[0])/w1
let site_pf_vb1 = real(cu_vb1)*1e12
print site_pf_vb1
let unit_pf_vb1 = site_pf_vb1/2
let site_pf_vcc1 = real(cu_vcc1)*1e12
print site_pf_vcc1
let unit_pf_vcc1 = site_pf_vcc1/2
let site_pf_vb3 = real(cu_vb3)*1e12
print site_pf_vb3
let unit_pf_vb3 = site_pf_vb3/2
let site_pf_vcc2 = real(cu_vcc2)*1e12
print site_pf_vcc2
let unit_pf_vcc2 = site_pf_vcc2/2
let site_pf_vcc_core = real(cu_vcc_core)*1e12
print site_pf_vcc_core
let unit_pf_vcc_core = site_pf_vcc_core/2
let unit_pf = unit_pf_vb1
if unit_pf_vcc1 lt unit_pf
  let unit_pf = unit_pf_vcc1
end
if unit_pf_vb3 lt unit_pf
  let unit_pf = unit_pf_vb3
end
if unit_pf_vcc2 lt unit_pf
  let unit_pf = unit_pf_vcc2
end
if unit_pf_vcc_core lt unit_pf
  let unit_pf = unit_pf_vcc_core
end
print unit_pf
let feed_ohm_r_feed1 = 1/real(-i(vfeed_r_feed1)[0])
print feed_ohm_r_feed1
let snub_ohm_min = snub_ohm_vcas1
let snub_ohm_max = snub_ohm_vcas1
if snub_ohm_vcc_pad lt snub_ohm_min
  let snub_ohm_min = snub_ohm_vcc_pad
end
if snub_ohm_vcc_pad gt snub_ohm_max
  let snub_ohm_max = snub_ohm_vcc_pad
end
print snub_ohm_vcas1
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
let metal_ff_gnd_s1 = imag(-i(vmetal_gnd_s1))/(2*pi*1e9)*1e15
print metal_ff_gnd_s1
let metal_ff_gnd_s2 = imag(-i(vmetal_gnd_s2))/(2*pi*1e9)*1e15
print metal_ff_gnd_s2
let metal_ff_gnd_o = imag(-i(vmetal_gnd_o))/(2*pi*1e9)*1e15
print metal_ff_gnd_o
.endc
.end
