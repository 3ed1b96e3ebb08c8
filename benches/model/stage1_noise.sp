prism-tap model: stage 1 output noise for one source impedance at rf_in
* source resistor at 290 K, the reactances ideal and the loads noiseless
vsrc src 0 dc 0 ac 1
rsrc src source_r {source_r} temp=16.85
lsrc source_r source_l {source_l}
csrc source_l rf_in {source_c}
lreturn rf_in 0 1u
rload is_port gnd_s2 50 noisy=0
rterm_b3 b3_port gnd_s2 50 noisy=0
rterm_out rf_out gnd_o 50 noisy=0

.control
noise v(is_port, gnd_s2) vsrc lin 11 50e9 70e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
