# tap_ctrl on ihp-sg13g2, for the stock OpenROAD-flow-scripts (tools/flow_bench.py runs it)

export DESIGN_NAME     = tap_ctrl
export DESIGN_NICKNAME = tap_ctrl
export PLATFORM        = ihp-sg13g2

TAP_CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
TAP_CTRL_ROOT := $(abspath $(TAP_CTRL_FLOW)/../..)

export VERILOG_FILES = $(TAP_CTRL_ROOT)/rtl/tap_ctrl.sv
export SDC_FILE      = $(TAP_CTRL_FLOW)/constraint.sdc

# SDC_FILE is unset in the clock tree step, so the post-tree script finds the SDC here
export TAP_CTRL_SDC  = $(SDC_FILE)

# liberty
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan: the platform's power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(TAP_CTRL_FLOW)/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TAP_CTRL_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL        = $(TAP_CTRL_FLOW)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(TAP_CTRL_FLOW)/pre_detail_route.tcl

# Decap cells break rule M1.b, so the gaps get plain fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
