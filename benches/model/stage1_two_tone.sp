prism-tap model: stage 1 under two tones from a 50 ohm source at rf_in, loaded by stage 2's input
vrf1 src mid dc 0 sin(0 {drive_v} {tone1_hz} 0)
vrf2 mid 0 dc 0 sin(0 {drive_v} {tone2_hz} 0)
rsrc src rf_in 50
rterm_b3 b3_port gnd_s2 50
rterm_out rf_out gnd_o 50

* stage 2's input at the tone, as in the single-tone deck
rload is_port load_r {load_r}
lload load_r load_l {load_l}
cload load_l gnd_s2 {load_c}
rload_dc is_port gnd_s2 1meg

* 0.5 ns to settle, then the 1 ns that the products are read over
.options method=gear
.control
save v(src) v(b3_is) v(gnd_s2)
tran 0.4p 1.5n 0 0.4p
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(src) v(b3_is) v(gnd_s2)
.endc
.end
