prism-tap swing: largest HBT collector-emitter voltage over 6 ns after a kick into rf_in, RF off
.include benches/supplies.inc

ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
.include benches/testpin.inc

* both ports terminated in 50 ohm; a 2 mA, 2 ps current pulse into rf_in at 20 ps
rsrc rf_in 0 50
rload rf_out gnd_o 50
ikick 0 rf_in pulse(0 2m 20p 0.1p 0.1p 2p 1)

xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf

.options method=gear
.control
save v(rf_out) v(gnd_o)
save v(xdut.xamp.xcore.x1_e2) v(xdut.xamp.e1_c) v(xdut.xamp.c1_c) v(xdut.xamp.xcore.sense1)
save v(xdut.xamp.xcore.x2_e4) v(xdut.xamp.gnd_s2_c) v(xdut.xamp.c2_c) v(xdut.xamp.xcore.sense2)
save v(xdut.xamp.core_iref) v(xdut.xamp.core_gnd_dc) v(xdut.xamp.xcore.x3_pd) v(xdut.xamp.xcore.x3_e2)
save v(xdut.xamp.xcore.x3_n4) v(xdut.xamp.xcore.x3_n5) v(xdut.xamp.xcore.x3_n1) v(xdut.xamp.xcore.x3_n3)
save v(xdut.xamp.xcore.x3_pd2) v(xdut.xamp.xcore.x4_vbdet) v(xdut.xamp.xcore.det) v(xdut.xamp.xcore.dm)

* An oscillation that the kick starts needs about a nanosecond to reach its full swing, so the
* run lasts 6 ns; 0.5 ps is sixteen points a period at 120 GHz.
tran 0.5p 6n 0 0.5p

* swing left at the output over the last 0.5 ns, for the log
let vout = v(rf_out) - v(gnd_o)
meas tran late_out_pp pp vout from=5.5n to=6n

* Q1 Q2 Q5 of stage 1, Q3 Q4 Q5 of stage 2, bias Q1 to Q8, then the detector diode Qb, Qd and Qdm,
* by their names in the extracted core
let vq = 0
let each = vecmax(v(xdut.xamp.xcore.x1_e2) - v(xdut.xamp.e1_c))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.c1_c) - v(xdut.xamp.xcore.x1_e2))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.sense1) - v(xdut.xamp.e1_c))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.x2_e4) - v(xdut.xamp.gnd_s2_c))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.c2_c) - v(xdut.xamp.xcore.x2_e4))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.sense2) - v(xdut.xamp.gnd_s2_c))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.core_iref) - v(xdut.xamp.core_gnd_dc))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.x3_pd) - v(xdut.xamp.xcore.x3_e2))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.x3_n4) - v(xdut.xamp.core_gnd_dc))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.x3_n5) - v(xdut.xamp.core_gnd_dc))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.x3_n1) - v(xdut.xamp.core_gnd_dc))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.x3_n3) - v(xdut.xamp.core_gnd_dc))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.x3_pd2) - v(xdut.xamp.core_gnd_dc))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.x4_vbdet) - v(xdut.xamp.core_gnd_dc))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.det) - v(xdut.xamp.core_gnd_dc))
let vq = each gt vq ? each : vq
let each = vecmax(v(xdut.xamp.xcore.dm) - v(xdut.xamp.core_gnd_dc))
let vq = each gt vq ? each : vq
let vce_max_v = vq
print vce_max_v
.endc
.end
