prism-tap model: stage 2 output noise for one source impedance at the stage-2 base route
* source resistor at 290 K, the reactances ideal and the loads noiseless
vsrc src gnd_s2 dc 0 ac 1
rsrc src source_r {source_r} temp=16.85
lsrc source_r source_l {source_l}
csrc source_l b3_port {source_c}
lreturn b3_port gnd_s2 1u
rterm_is is_port gnd_s2 50 noisy=0
rterm_in rf_in 0 50 noisy=0
rload rf_out gnd_o 50 noisy=0

.control
noise v(rf_out, gnd_o) vsrc lin 11 50e9 70e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
