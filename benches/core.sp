prism-tap core: idle supply current of tap_core alone, from a short transient
* tap_core is loaded by the networks of prism_tap (the four-terminal inductor and transformer models,
* the ground and supply straps and the decaps), so every DC path of the amplifier is there; the RF
* ports end in 50 ohm and no tone is applied.
.include spice/network.inc
.include spice/routes.inc
.include spice/ind4t.spice
.include spice/xfmr4t.spice
.include build/xschem/tap_decap.spice

.subckt strap a b l=15p
l1 a m {l}
rloss a m {10*2*3.14159265*60e9*l}
rdc m b {l*1.3e9}
.ends strap

* supply through its pad and wire resistance, 1.2 V logic supply, 100 uA reference of 10 Mohm
vsup sup 0 {vdd}
rsup sup vcc 0.2
vdig dig 0 {vdd_dig}
rdig dig vdd_dig 1
iref sup iref 100u
riref sup iref 10meg

* enables low through 1 kohm, test pin with its pad, ESD diodes and tester, RF ports in 50 ohm
ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
.include benches/testpin.inc
rsrc rf_in 0 50
rload rf_out 0 50

xcore rf_in_c b1_c vb1 c1_c vcc_s1 b3_c vb3 vcas1_c vcas2_c c2_c vcc_s2 vfeed2 o2_c rf_out vcc vdd_dig iref
+ en_sense en_det en_dm test e1_c gnd_s2_c gnd_dc 0 tap_core

* routes from device terminal to pin
xr_rf_in rf_in rf_in_c strap l={route_rf_in}
xr_b1 b1 b1_c strap l={route_b1}
xr_e1 e1 e1_c strap l={route_e1}
xr_c1 c1 c1_c strap l={route_c1}
xr_b3 b3 b3_c strap l={route_b3}
xr_c2 c2 c2_c strap l={route_c2}
xr_out o2 o2_c strap l={route_out}
xr_gnd_s2 gnd_s2 gnd_s2_c strap l={route_gnd_s2}
xr_vcas1 vcas1 vcas1_c strap l={route_vcas1}
xr_vcas2 vcas2 vcas2_c strap l={route_vcas2}

* inductors, transformer and ground returns
xl_in b1 vb1 gnd_in gnd_s1 ind4t l={l_in_value}
xl_e1 e1 gnd_s1 gnd_s1 gnd_s1 ind4t l={l_e1_value}
xx_is c1 vcc_s1 b3 vb3 gnd_s1 gnd_s2 xfmr4t lp={l_p_value} ls={l_s_value} k={k_is_value}
xl_c2 c2 vcc_s2 gnd_s2 gnd_out ind4t l={l_c2_value}
xl_out o2 rf_out gnd_out 0 ind4t l={l_out_value}
xg_in 0 gnd_in strap l=15p
xg_s1 0 gnd_s1 strap l=10p
xg_s2 0 gnd_s2 strap l=10p
xg_dc gnd_s1 gnd_dc strap l=30p
xv_s1 vcc vcc_s1 strap l=30p
xv_s2 vcc vfeed2 strap l=30p

* decaps
xd_vb1 vb1 gnd_s1 tap_decap
xd_cas1 vcas1 gnd_s1 tap_decap
xd_vcc1 vcc_s1 gnd_s1 tap_decap
xd_vb3 vb3 gnd_s2 tap_decap
xd_cas2 vcas2 gnd_s2 tap_decap
xd_cas2b vcas2 gnd_s2 tap_decap
xd_cas2c vcas2 gnd_s2 tap_decap
xd_vcc2 vcc_s2 gnd_s2 tap_decap
xd_vcc vcc gnd_dc tap_decap

.options method=gear
.control
tran 1p 0.3n
meas tran isup avg i(vsup) from=0.2n to=0.3n
let idle_ma = -isup*1000
print idle_ma
.endc
.end
