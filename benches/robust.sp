prism-tap robust: Rollett K and |Delta| from 1 to 120 GHz over the strap estimates and the supply feed
.include benches/supplies.inc

ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
.include benches/testpin.inc

* port 2 is referenced to the output pad ground, as the output probe is
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out gnd_o dc 0 ac 0 portnum 2 z0 50
.end
