prism-tap model: stage 1 S-parameters, rf_in to the secondary's hot end
rterm_b3 b3_port gnd_s2 50
rterm_out rf_out gnd_o 50
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 is_port gnd_s2 dc 0 ac 0 portnum 2 z0 50

.sp lin 239 1e9 120e9

.control
run
set wr_singlescale
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
