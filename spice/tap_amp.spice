* tap_amp: tap_core and tap_frame as the floorplan places them, the inductor models on their
* footprints, and every strap of the floorplan, with the interstage open at the secondary's hot
* end. The model measures each stage as a two-port: stage 1 from rf_in to b3_is, stage 2 from
* xfmr_s1 (the transformer's secondary port, where the b3 strap starts) to rf_out, both against
* the stage-2 tap gnd_s2, where the secondary's loop closes. prism_tap_rf joins b3_is and xfmr_s1.
* A net named core_PIN is that pin of tap_core, FOOTPRINT_PORT a footprint's port, and every other
* net a pin of tap_frame. Every strap between them is generated from the drawing
* (spice/strap_net.inc), and no ground or supply is joined here by hand.

* inductor values, route inductances inside tap_core, and the straps of the floorplan
.include spice/network.inc
.include spice/routes.inc
.include spice/straps.inc

.subckt tap_amp rf_in rf_out vcc vdd_dig gnd gnd_o sub iref en_sense en_det en_dm test b3_is xfmr_s1 gnd_s2
+ lin={l_in_value} lp={l_p_value} ls={l_s_value} kx={k_is_value} lc2={l_c2_value} lout={l_out_value}

xcore rf_in_c b1_c core_vb1 c1_c core_vcc_s1 b3_c core_vb3 vcas1_c vcas2_c c2_c core_vcc_s2
+ core_vfeed2 o2_c det_c core_vcc core_vdd_dig core_iref en_sense en_det en_dm core_test e1_c
+ gnd_s2_c core_gnd_dc core_sub tap_core

* routes inside tap_core from device terminal to pin, which extraction leaves out
xr_rf_in core_rf_in rf_in_c metal_strap l={route_rf_in}
xr_b1 core_b1 b1_c metal_strap l={route_b1}
xr_e1 core_e1 e1_c metal_strap l={route_e1}
xr_c1 core_c1 c1_c metal_strap l={route_c1}
xr_b3 core_b3 b3_c metal_strap l={route_b3}
xr_c2 core_c2 c2_c metal_strap l={route_c2}
xr_out core_out o2_c metal_strap l={route_out}
xr_gnd_s2 core_gnd_s2 gnd_s2_c metal_strap l={route_gnd_s2}
xr_vcas1 core_vcas1 vcas1_c metal_strap l={route_vcas1}
xr_vcas2 core_vcas2 vcas2_c metal_strap l={route_vcas2}
xr_det_in core_det_in det_c metal_strap l={route_det_in}

* decaps, snubbers, feed resistor, ground plates and pads
* (every site stands on a ground plane, which is its bottom plate's net)
xframe rf_in rf_out vcc vdd_dig sub test iref gnd gnd_s1 gnd_s2 gnd_o vb1_top vcc1_top vcas1_top
+ vb3_top vcc2_top vcc_core_top vcc_pad_top r_feed1_a r_feed1_b tap_frame

* inductors on their footprints: input match, interstage, output network; each ring is one
* net, which one strap of the floorplan takes from its g2 end
xl_in l_in_s1 l_in_s2 l_in_g2 l_in_g2 ind4t l={lin}
xx_is xfmr_p1 xfmr_p2 b3_is xfmr_s2 xfmr_g2 xfmr_g2 xfmr4t lp={lp} ls={ls} k={kx}
xl_c2 l_c2_s1 l_c2_s2 l_c2_g2 l_c2_g2 ind4t l={lc2}
xl_out l_out_s1 l_out_s2 l_out_g2 l_out_g2 ind4t l={lout}

* every strap of the floorplan
.include spice/strap_net.inc
.ends tap_amp

* metal strap inside tap_core: a Q of 10 at 60 GHz from the shunt loss, and the DC resistance
* of wide top metal (about 20 mohm for 15 pH), so the mirrors see no false drop
.subckt metal_strap a b l=15p
l1 a m {l}
rloss a m {10*2*3.14159265*60e9*l}
rdc m b {l*1.3e9}
.ends metal_strap

* strap of the floorplan: the same loss, and its capacitance to the substrate, half at each end
.subckt floorplan_strap a b sub l=15p c=1f
l1 a m {l}
rloss a m {10*2*3.14159265*60e9*l}
rdc m b {l*1.3e9}
ca a sub {c/2}
cb b sub {c/2}
.ends floorplan_strap
