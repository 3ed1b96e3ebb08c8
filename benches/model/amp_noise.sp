prism-tap model: whole amplifier output noise for one source impedance, the transistor reference
* test path off, enables low through 1 kohm
ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf

* source resistor at 290 K, the reactances ideal and the load noiseless
vsrc src 0 dc 0 ac 1
rsrc src source_r {source_r} temp=16.85
lsrc source_r source_l {source_l}
csrc source_l rf_in {source_c}
lreturn rf_in 0 1u
rload rf_out gnd_o 50 noisy=0

.control
noise v(rf_out, gnd_o) vsrc lin 11 50e9 70e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
