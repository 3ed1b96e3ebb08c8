prism-tap model: stage 2 S-parameters, the stage-2 base route to rf_out
rterm_is is_port gnd_s2 50
rterm_in rf_in 0 50
v1 b3_port gnd_s2 dc 0 ac 1 portnum 1 z0 50
v2 rf_out gnd_o dc 0 ac 0 portnum 2 z0 50

.sp lin 239 1e9 120e9

.control
run
set wr_singlescale
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
