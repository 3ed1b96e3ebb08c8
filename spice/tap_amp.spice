* tap_amp: tap_core with its inductors, decaps and ground-return network, its interstage open
* The secondary of the interstage transformer ends at b3_is and the route to the stage-2 base
* starts at b3, so that the model can measure each stage as a two-port against the stage-2 ground
* tap gnd_s2, where the secondary's loop closes; prism_tap_rf joins them.
* Every inductor is a four-terminal model whose g1 g2 pins join two ground taps.
* The taps gnd_in, gnd_s1, gnd_s2, gnd_out and gnd_dc meet the pad ground gnd only
* through those return inductances and the straps below.

* inductor values, shared with the passives bench, and the route inductances of tap_core
.include spice/network.inc
.include spice/routes.inc

.subckt tap_amp rf_in rf_out vcc vdd_dig gnd sub iref en_sense en_det en_dm test b3_is b3 gnd_s2
+ lin={l_in_value} lp={l_p_value} ls={l_s_value} kx={k_is_value} lc2={l_c2_value} lout={l_out_value}
+ le1={l_e1_value}

xcore rf_in_c b1_c vb1 c1_c vcc_s1 b3_c vb3 vcas1_c vcas2_c c2_c vcc_s2 vfeed2 o2_c det_c vcc
+ vdd_dig iref en_sense en_det en_dm test e1_c gnd_s2_c gnd_dc sub tap_core

* routes inside tap_core from device terminal to pin, which extraction leaves out
xr_rf_in rf_in rf_in_c metal_strap l={route_rf_in}
xr_b1 b1 b1_c metal_strap l={route_b1}
xr_e1 e1 e1_c metal_strap l={route_e1}
xr_c1 c1 c1_c metal_strap l={route_c1}
xr_b3 b3 b3_c metal_strap l={route_b3}
xr_c2 c2 c2_c metal_strap l={route_c2}
xr_out o2 o2_c metal_strap l={route_out}
xr_gnd_s2 gnd_s2 gnd_s2_c metal_strap l={route_gnd_s2}
xr_vcas1 vcas1 vcas1_c metal_strap l={route_vcas1}
xr_vcas2 vcas2 vcas2_c metal_strap l={route_vcas2}
xr_det_in rf_out det_c metal_strap l={route_det_in}

* input match, shunt half
xl_in b1 vb1 gnd_in gnd_s1 ind4t l={lin}

* stage-1 emitter degeneration: the real part of the input and a gain that follows
* the HBT corner less
xl_e1 e1 gnd_s1 gnd_s1 gnd_s1 ind4t l={le1}

* interstage, primary at c1, secondary to b3_is
xx_is c1 vcc_s1 b3_is vb3 gnd_s1 gnd_s2 xfmr4t lp={lp} ls={ls} k={kx}

* output network
xl_c2 c2 vcc_s2 gnd_s2 gnd_out ind4t l={lc2}
xl_out o2 rf_out gnd_out gnd ind4t l={lout}

* ground straps: each stage tap has its own short return to the pad ground, so stage 2's
* return current does not flow under stage 1 (a shared return made the pair oscillate near 40 GHz)
xg_in gnd gnd_in metal_strap l=15p
xg_s1 gnd gnd_s1 metal_strap l=10p
xg_s2 gnd gnd_s2 metal_strap l=10p
xg_dc gnd_s1 gnd_dc metal_strap l=30p

* supply feed from the vcc rail to each stage's supply tap; stage 2 feeds its tap
* through its own 16 ohm resistor
xv_s1 vcc vcc_s1 metal_strap l=30p
xv_s2 vcc vfeed2 metal_strap l=30p

* decaps, each to its own stage tap; vcas2 takes three, because Q4's base current
* spikes under a large tone bounced a single one by 0.2 V
xd_vb1 vb1 gnd_s1 tap_decap
xd_cas1 vcas1 gnd_s1 tap_decap
xd_vcc1 vcc_s1 gnd_s1 tap_decap
xd_vb3 vb3 gnd_s2 tap_decap
xd_cas2 vcas2 gnd_s2 tap_decap
xd_cas2b vcas2 gnd_s2 tap_decap
xd_cas2c vcas2 gnd_s2 tap_decap
xd_vcc2 vcc_s2 gnd_s2 tap_decap
xd_vcc vcc gnd_dc tap_decap
.ends tap_amp

* metal strap between two taps: a Q of 10 at 60 GHz from the shunt loss, and the DC
* resistance of wide top metal (about 20 mohm for 15 pH), so the mirrors see no false drop
.subckt metal_strap a b l=15p
l1 a m {l}
rloss a m {10*2*3.14159265*60e9*l}
rdc m b {l*1.3e9}
.ends metal_strap
