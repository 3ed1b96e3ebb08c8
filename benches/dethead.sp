prism-tap dethead: collector-base voltage of the detector pair at the operating point, RF off
.include benches/supplies.inc

* enables low through 1 kohm, as tap_ctrl leaves them after reset
ren1 0 en_sense 1k
ren2 0 en_det 1k
ren3 0 en_dm 1k

* test pin with its pad, ESD diodes and the tester
.include benches/testpin.inc

vrf src 0 dc 0
rsrc src rf_in 50
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
rload rf_out gnd_o 50

.control
op

* Inner nets go by their names in the extracted core (x4_bd for x4.bd), since signoff does
* not rename probes below the nested xcore.
let det_v = v(xdut.xamp.xcore.det) - v(xdut.xamp.core_gnd_dc)
let dm_v = v(xdut.xamp.xcore.dm) - v(xdut.xamp.core_gnd_dc)
let base_v = v(xdut.xamp.xcore.x4_bd) - v(xdut.xamp.core_gnd_dc)
let vsat_qd_v = v(xdut.xamp.xcore.det) - v(xdut.xamp.xcore.x4_bd)
let vsat_qdm_v = v(xdut.xamp.xcore.dm) - v(xdut.xamp.xcore.x4_bdm)
let vsat_min_v = vsat_qd_v lt vsat_qdm_v ? vsat_qd_v : vsat_qdm_v
print det_v dm_v base_v vsat_qd_v vsat_qdm_v vsat_min_v
.endc
.end
