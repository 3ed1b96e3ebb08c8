prism-tap model: stage 1 under a tone from a 50 ohm source at rf_in, loaded by stage 2's input
vrf src 0 dc 0 sin(0 {drive_v} {tone_hz} 0)
rsrc src rf_in 50
rterm_b3 b3_port gnd_s2 50
rterm_out rf_out gnd_o 50

* Stage 2's input impedance at the tone as a series R, L and C at the secondary, 1 nF
* standing for no capacitor. The 1 Mohm gives the port its DC path past the series C.
rload is_port load_r {load_r}
lload load_r load_l {load_l}
cload load_l gnd_s2 {load_c}
rload_dc is_port gnd_s2 1meg

* The tone is held 2 ns, about three times the settling of vb1 and vcas1 under drive, and
* the bench prints what is left as settle_db.
.options method=gear
.control
save v(src) v(rf_in) v(b3_is) v(gnd_s2)
tran 0.4p 2.0n 0 0.4p
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(src) v(rf_in) v(b3_is) v(gnd_s2)
.endc
.end
