* prism_tap_rf: the amplifier and its test path, enables as pins

.subckt prism_tap_rf rf_in rf_out vcc vdd_dig gnd gnd_o sub iref en_sense en_det en_dm test
xamp rf_in rf_out vcc vdd_dig gnd gnd_o sub iref en_sense en_det en_dm test b3 b3 gnd_s2 tap_amp
.ends prism_tap_rf
