prism-tap sweep: whole amplifier under two equal tones from a 50 ohm source
* test path off, enables low through 1 kohm
ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf

vrf1 src mid dc 0 sin(0 {drive_v} {tone1_hz} 0)
vrf2 mid 0 dc 0 sin(0 {drive_v} {tone2_hz} 0)
rsrc src rf_in 50
rload rf_out gnd_o 50

* 5 ns for the bias nodes to settle, then two beat periods to read the products from
.options method=gear
.control
save v(rf_out) v(gnd_o) v(xdut.b3) v(xdut.gnd_s2)
tran 0.4p 7.0n 0 0.4p
set wr_singlescale
set wr_vecnames
* the output across its load, which returns to the output pad ground
let v_out = v(rf_out) - v(gnd_o)
wrdata tone.txt v_out v(xdut.b3) v(xdut.gnd_s2)
.endc
.end
