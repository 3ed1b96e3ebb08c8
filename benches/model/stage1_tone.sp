prism-tap model: stage 1 under a tone from a 50 ohm source at rf_in, into 50 ohm at the secondary
vrf src 0 dc 0 sin(0 {drive_v} {tone_hz} 0)
rsrc src rf_in 50
rload is_port gnd_s2 50
rterm_b3 b3_port gnd_s2 50
rterm_out rf_out 0 50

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
