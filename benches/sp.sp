prism-tap sp: S-parameters from 1 to 120 GHz through 50 ohm ports
.include benches/supplies.inc

* test path off, enables low through 1 kohm, test pin with its pad, ESD diodes and tester
ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
.include benches/testpin.inc

* port 2 is referenced to the output pad ground, as the output probe is
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out gnd_o dc 0 ac 0 portnum 2 z0 50

.sp lin 239 1e9 120e9

.control
run
let s21db = db(S_2_1)
let s11db = db(S_1_1)
let det = S_1_1*S_2_2 - S_1_2*S_2_1
let delta = mag(det)
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + delta^2)/(2*mag(S_1_2*S_2_1))
meas sp s21_60g_db find s21db at=60e9
meas sp s21_band_max max s21db from=57e9 to=64e9
meas sp s21_band_min min s21db from=57e9 to=64e9
meas sp s11_max_db max s11db from=57e9 to=64e9
meas sp k_min min rollett from=1e9 to=120e9
meas sp delta_max max delta from=1e9 to=120e9
let ripple_db = s21_band_max - s21_band_min
print ripple_db

* curves for the datasheet plot
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
