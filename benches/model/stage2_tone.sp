prism-tap model: stage 2 under a tone in series with the interstage, stage 1 idle
rterm_in rf_in 0 50
rload rf_out gnd_o 50

* The tone drives the stage-2 base route in series with the secondary, so that stage 2 sees
* stage 1's own output impedance at the tone, at its harmonics and at the envelope, and vb3
* moves under drive as it does in the amplifier. Both interstage ports are left open. rlink
* closes the loop of the source and the fixture's choke at DC.
rterm_is is_port gnd_s2 1meg
rterm_b3 b3_port gnd_s2 1meg
vrf src b3_is dc 0 sin(0 {drive_v} {tone_hz} 0)
rlink src b3 1m

* The tone is held 2 ns, about five times the time constant of the detector output, and
* the bench prints what is left as settle_db and detector_settle_pct.
.options method=gear
.control
* the detector's base and its emitter ground, its output and the matched dummy with the rest
save v(src) v(b3_is) v(b3) v(gnd_s2) v(rf_out) v(gnd_o) v(vcc) v(xdut.xcore.x4_bd) v(xdut.core_gnd_dc) v(xdut.xcore.det) v(xdut.xcore.dm)
tran 0.4p 2.0n 0 0.4p
set wr_singlescale
set wr_vecnames
* the output across its load, which returns to the output pad ground
let v_out = v(rf_out) - v(gnd_o)
wrdata tone.txt v(src) v(b3_is) v(b3) v(gnd_s2) v_out v(vcc) v(xdut.xcore.x4_bd) v(xdut.core_gnd_dc) v(xdut.xcore.det) v(xdut.xcore.dm)
.endc
.end
