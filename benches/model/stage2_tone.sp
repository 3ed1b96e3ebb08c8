prism-tap model: stage 2 under a tone from a 50 ohm source at the stage-2 base route, into 50 ohm
vrf src gnd_s2 dc 0 sin(0 {drive_v} {tone_hz} 0)
rsrc src b3_port 50
rterm_is is_port gnd_s2 50
rterm_in rf_in 0 50
rload rf_out 0 50

* The tone is held 2 ns, about five times the time constant of the detector output, and
* the bench prints what is left as settle_db and detector_settle_pct.
.options method=gear
.control
* the detector's base and its emitter ground, its output and the matched dummy with the rest
save v(src) v(b3) v(gnd_s2) v(rf_out) v(vcc) v(xdut.xcore.x4_bd) v(xdut.gnd_dc) v(xdut.xcore.det) v(xdut.xcore.dm)
tran 0.4p 2.0n 0 0.4p
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(src) v(b3) v(gnd_s2) v(rf_out) v(vcc) v(xdut.xcore.x4_bd) v(xdut.gnd_dc) v(xdut.xcore.det) v(xdut.xcore.dm)
.endc
.end
