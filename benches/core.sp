prism-tap core: idle supply current of tap_core alone, from a short transient
* tap_core sits in the networks of prism_tap (inductor and transformer models, ground and
* supply straps, route straps and decaps), so every DC path of the amplifier is there; the RF
* ports end in 50 ohm and no tone is applied.
.include benches/supplies.inc

* enables low through 1 kohm, test pin with its pad, ESD diodes and tester, RF ports in 50 ohm
ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
.include benches/testpin.inc
rsrc rf_in 0 50
rload rf_out gnd_o 50

xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf

.options method=gear
.control
tran 1p 0.3n
meas tran isup avg i(vsup) from=0.2n to=0.3n
let idle_ma = -isup*1000
print idle_ma
.endc
.end
