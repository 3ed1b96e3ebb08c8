prism-tap testen: S21 at 60 GHz with the test path idle and with det selected
.include benches/supplies.inc

* static enables at vdd_dig through 1 kohm, as tap_ctrl's registered outputs
ves es 0 0
vet et 0 0
vem em 0 0
ren1 es en_sense 1k
ren2 et en_det 1k
ren3 em en_dm 1k

* test pin with its pad, ESD diodes and the tester
.include benches/testpin.inc

vrf src 0 dc 0 ac 1
rsrc src rf_in 50
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
rload rf_out gnd_o 50

.control
op
let vdig_v = v(dig)
set vdig_s = "$&vdig_v"
ac lin 1 60e9 60e9
let s21_idle = db(2*(v(rf_out) - v(gnd_o)))
set s21_idle_s = "$&s21_idle"

alter vet dc=$vdig_s
op
* gate nets by their names in the extracted core
let gate_sense_v = v(xdut.xamp.xcore.x5_gn_sense)
let gate_det_v = v(xdut.xamp.xcore.x5_gn_det)
let gate_dm_v = v(xdut.xamp.xcore.x5_gn_dm)
let vcc_v = v(vcc)
print gate_sense_v gate_det_v gate_dm_v

* the selected gate must sit within 50 mV of vcc and the others within 50 mV of ground
let wrong = (abs(gate_det_v - vcc_v) gt 0.05) + (abs(gate_sense_v) gt 0.05) + (abs(gate_dm_v) gt 0.05)
if wrong gt 0
  echo "Error: the gates do not show det alone selected"
end
ac lin 1 60e9 60e9
let s21_det = db(2*(v(rf_out) - v(gnd_o)))
let s21_shift_db = abs(s21_det - $s21_idle_s)
print s21_shift_db
.endc
.end
