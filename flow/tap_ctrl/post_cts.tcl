# Timing repair after the clock tree, with the SDC read again against the built tree
set ::clock_tree_built 1
source $::env(TAP_CTRL_SDC)
repair_timing_helper
detailed_placement
