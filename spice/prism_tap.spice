* prism_tap: the amplifier with its test-mode logic, ports as in the pin table

.subckt prism_tap rf_in rf_out vcc vdd_dig gnd gnd_o sub iref clk rst_n test_en sel0 sel1 test
xrf rf_in rf_out vcc vdd_dig gnd gnd_o sub iref en_sense en_det en_dm test prism_tap_rf

* tap_ctrl, compiled by iverilog (make logic), runs in Icarus through d_cosim, whose model
* tap_ctrl_logic the bench gives with the path of the image. Its input pins are read at the
* middle of vdd_dig. d_cosim puts the first node of a list on the vector's top bit, so the
* lists run from pins_in[4] (sel1) down to pins_in[0] (clk), and from pins_out[2] (en_dm).
ain [sel1 sel0 test_en rst_n clk] [d_sel1 d_sel0 d_test_en d_rst_n d_clk] tap_ctrl_pins
actrl [d_sel1 d_sel0 d_test_en d_rst_n d_clk] [d_dm d_det d_sense] tap_ctrl_logic
aout [d_dm d_det d_sense] [q_dm q_det q_sense] tap_ctrl_flops

* The dac bridges stand for the enable flops (about 0.2 ns from clock to output on the slow
* corner). Each flop's output stage is the kit's buffer at transistor level on vdd_dig, so the
* level shifters see a real drive and real edges.
xo_sense en_sense q_sense vdd_dig gnd sg13g2_buf_2
xo_det en_det q_det vdd_dig gnd sg13g2_buf_2
xo_dm en_dm q_dm vdd_dig gnd sg13g2_buf_2

.model tap_ctrl_pins adc_bridge (in_low={0.5*vdd_dig} in_high={0.5*vdd_dig}
+ rise_delay=10p fall_delay=10p)
.model tap_ctrl_flops dac_bridge (out_low=0 out_high={vdd_dig} out_undef={0.5*vdd_dig}
+ t_rise=0.2n t_fall=0.2n)
.ends prism_tap
