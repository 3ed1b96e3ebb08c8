* prism_tap: tap_core with its inductors, decaps and ground-return network
* Every inductor is a four-terminal model whose g1 g2 pins join two ground taps.
* The taps gnd_in, gnd_s1, gnd_s2, gnd_out and gnd_dc meet the pad ground gnd only
* through those return inductances and the straps below.

* inductor values, shared with the passives bench
.param l_in_value=80.9p l_p_value=208.5p l_s_value=63.2p k_is_value=0.399 l_c2_value=29.1p l_out_value=32.1p

.subckt prism_tap rf_in rf_out vcc vdd_dig gnd sub iref en_sense en_det en_dm test
+ lin={l_in_value} lp={l_p_value} ls={l_s_value} kx={k_is_value} lc2={l_c2_value} lout={l_out_value}

xcore rf_in b1 vb1 c1 vcc_s1 b3 vb3 vcas1 vcas2 c2 vcc_s2 vfeed2 o2 rf_out vcc vdd_dig iref
+ en_sense en_det en_dm test gnd_s1 gnd_s2 gnd_dc sub tap_core

* input match, shunt half
xl_in b1 vb1 gnd_in gnd_s1 ind4t l={lin}

* interstage, primary at c1, secondary at b3
xx_is c1 vcc_s1 b3 vb3 gnd_s1 gnd_s2 xfmr4t lp={lp} ls={ls} k={kx}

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
.ends prism_tap

* metal strap between two taps: a Q of 10 at 60 GHz from the shunt loss, and the DC
* resistance of wide top metal (about 20 mohm for 15 pH), so the mirrors see no false drop
.subckt metal_strap a b l=15p
l1 a m {l}
rloss a m {10*2*3.14159265*60e9*l}
rdc m b {l*1.3e9}
.ends metal_strap
