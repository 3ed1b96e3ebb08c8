# prism-tap build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist test pytest signoff clean testpath datasheet size size-extracted

all: netlist

netlist: $(NETLISTS)

# a parent's netlist holds its children, so every schematic and symbol is a prerequisite
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/xschem
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

pytest:
	python3 -m pytest -q tests

signoff: netlist layout logic
	signoff run signoff/tap_core.toml
	signoff run signoff/tap_frame.toml
	signoff run signoff/prism_tap.toml

test: pytest signoff

clean:
	rm -rf build

# network search over the corners; rewrites spice/network.inc and the stage cap and resistor sizes
size: netlist
	python3 tools/size_network.py

# the same search over the inductor models alone, around the extracted core and frame as drawn
size-extracted: netlist layout build/extracted/tap_frame.spice
	python3 tools/size_network.py --inductors-only --core build/extracted/tap_core_merged.spice \
		--frame build/extracted/tap_frame.spice

# block testbench of the detector and mux at typical, outside the sign-off
testpath: netlist
	benches/blocks/run.sh testpath

# README results table, doc/datasheet.rst and its plots, from the last full sign-off
# run, which RUN names (make datasheet RUN="signoff run in CI at commit abc1234")
RUN ?= the last full sign-off run (make signoff)

datasheet:
	python3 tools/results_table.py build/signoff/prism_tap/spec/values.csv signoff/prism_tap.toml README.md "$(RUN)"
	python3 tools/datasheet.py build/signoff/prism_tap build/signoff/tap_core "$(RUN)"

# tap_core layout: kit PCells made from the netlist, then placed and wired by the Magic script
.PHONY: layout layout-png routes
LAYOUT_DEPS := layout/pcells.py layout/tap_core.tcl build/xschem/tap_core.spice

layout: build/layout/tap_core.gds build/layout/routes.inc build/extracted/tap_core_merged.spice build/layout/tap_frame.gds \
	build/layout/strap_net.inc build/frame/tap_frame.sch

# the extracted tap_core that the sign-off simulates: Magic's netlist, with the fingers of
# each MOS merged into one instance, which runs about four times faster
build/extracted/tap_core_merged.spice: build/layout/tap_core.gds tools/merge_fingers.py
	signoff extract signoff/tap_core.toml tap_core
	python3 tools/merge_fingers.py build/extracted/tap_core.spice $@

# route straps from the drawn lengths; the sign-off compares them with spice/routes.inc
build/layout/routes.inc: build/layout/tap_core.gds tools/routes.py
	python3 tools/routes.py build/layout/routes.txt $@

routes: build/layout/routes.inc
	cp $< spice/routes.inc

build/layout/tap_core.gds: $(LAYOUT_DEPS)
	@mkdir -p build/layout/blocks
	@rm -f $@
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -n sg13g2 -zz -r layout/pcells.py -rd netlist=build/xschem/tap_core.spice -rd out=build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/tap_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: magic wrote no $@"; exit 1; }

# tap_frame: the pads, ground plates, decap sites and feed resistors of layout/plan.py, drawn by
# KLayout; its schematic and testbench are generated from the same plan and committed
.PHONY: frame-schematic

frame-schematic:
	python3 tools/frame_schematic.py

build/layout/tap_frame.gds: layout/tap_frame.py layout/frame.py layout/plan.py
	@mkdir -p build/layout
	@rm -f $@
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -n sg13g2 -zz -r layout/tap_frame.py -rd out=build/layout

# the frame's schematic, symbol and testbench as the plan gives them, for the [[rebuilt]] check
build/frame/tap_frame.sch: tools/frame_schematic.py layout/plan.py layout/frame.py
	python3 tools/frame_schematic.py build/frame

# the floorplan: tap_core and tap_frame placed, the footprints sized from spice/network.inc and
# every strap drawn; then each strap's inductance and capacitance from its drawn length and width
FLOORPLAN_DEPS := layout/floorplan.py layout/router.py layout/footprint.py layout/plan.py spice/network.inc

build/layout/floorplan.gds: build/layout/tap_core.gds build/layout/tap_frame.gds $(FLOORPLAN_DEPS)
	@rm -f $@
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -n sg13g2 -zz -r layout/floorplan.py \
		-rd core=build/layout/tap_core.gds -rd frame=build/layout/tap_frame.gds -rd network=spice/network.inc -rd out=$@
	@test -s $@ || { echo "floorplan: no $@"; exit 1; }

build/layout/strap_net.inc: build/layout/floorplan.gds tools/straps.py
	$(or $(PYTHON_EXE),python3) tools/straps.py $< build/layout/straps.inc $@

.PHONY: straps
straps: build/layout/strap_net.inc
	cp build/layout/straps.inc build/layout/strap_net.inc spice/

build/extracted/tap_frame.spice: build/layout/tap_frame.gds build/xschem/tap_frame.spice
	signoff extract signoff/tap_frame.toml tap_frame

layout-png: build/layout/tap_core.gds build/layout/floorplan.gds
	$(or $(PYTHON_EXE),python3) tools/plot_layout.py build/layout/tap_core.gds doc/tap_core_layout.png
	$(or $(PYTHON_EXE),python3) tools/plot_layout.py build/layout/floorplan.gds doc/floorplan.png --height 800

# tap_ctrl: the d_cosim image for ngspice, its testbenches and its OpenROAD flow
.PHONY: logic logic-bench flow

logic: build/logic/tap_ctrl_cosim.vvp

build/logic/tap_ctrl_cosim.vvp: rtl/tap_ctrl_cosim.sv rtl/tap_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tap_ctrl_cosim.vvp rtl/tap_ctrl_cosim.sv rtl/tap_ctrl.sv

logic-bench:
	python3 tools/logic_bench.py

flow:
	python3 tools/flow_bench.py

# Large-signal sweep of the whole amplifier on the transistors, with the model's P1dB and IIP3
# beside it, at each corner of CORNERS. It is too long for CI, so its configuration lives in
# benches/sweep and not in signoff/. make -j2 sweep runs two corners at once.
.PHONY: sweep FORCE
CORNERS ?= tt slow_hot slow_cold fast_cold

sweep: $(CORNERS:%=build/sweep/%.json)
	python3 -m prism_tap.sweep_bench --table $(CORNERS)

build/sweep/%.json: $(NETLISTS) build/extracted/tap_core_merged.spice build/layout/routes.inc FORCE
	@rm -f $@
	signoff sim benches/sweep/sweep.toml sweep --corner $* --out build/sweep/$*
	@test -s $@ || { echo "sweep: no result at $*"; exit 1; }

FORCE:
