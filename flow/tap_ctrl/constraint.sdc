# tap_ctrl timing constraints

current_design tap_ctrl

# The platform reads this line for the ABC target period.
set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# test_en and sel come from the tester with no relation to clk and go only into the two-flop
# synchronisers, and rst_n is an asynchronous reset into the reset synchroniser. Instead of a
# budget against clk they get a 2 ns bound from the pin to the first flop (the zero input delay
# only makes the pins startpoints), so the on-chip skew between the sel bits stays far below the
# one clock that the settle filter absorbs. Hold, and removal for rst_n, means nothing for an
# input that can change at any time.
set async_inputs [get_ports {test_en sel* rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The enables drive on-chip level shifters, which sample nothing. A zero output delay keeps
# each enable within one clock of its flop, so the clock of all off between two selections
# reaches the shifters intact.
set enables [get_ports {en_sense en_det en_dm}]
set_load 0.01 $enables
set_output_delay 0.0 -clock clk $enables
