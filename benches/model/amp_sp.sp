prism-tap model: whole amplifier S-parameters, the transistor reference
* test path off, enables low through 1 kohm
ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out gnd_o dc 0 ac 0 portnum 2 z0 50

.sp lin 239 1e9 120e9

.control
run
set wr_singlescale
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
