prism-tap model: stage 2 under two tones in series with the interstage, stage 1 idle
rterm_in rf_in 0 50
rload rf_out gnd_o 50

* drive in series with the secondary, as in the single-tone deck
rterm_is is_port gnd_s2 1meg
rterm_b3 b3_port gnd_s2 1meg
vrf1 src mid dc 0 sin(0 {drive_v} {tone1_hz} 0)
vrf2 mid b3_is dc 0 sin(0 {drive_v} {tone2_hz} 0)
rlink src b3 1m

* 0.5 ns to settle, then the 1 ns that the products are read over
.options method=gear
.control
save v(src) v(b3_is) v(rf_out) v(gnd_o)
tran 0.4p 1.5n 0 0.4p
set wr_singlescale
set wr_vecnames
* the output across its load, which returns to the output pad ground
let v_out = v(rf_out) - v(gnd_o)
wrdata tone.txt v(src) v(b3_is) v_out
.endc
.end
