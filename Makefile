# prism-tap build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist test pytest signoff clean testpath datasheet size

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

signoff: netlist
	signoff run signoff/prism_tap.toml

test: pytest signoff

clean:
	rm -rf build

# network search over the corners; rewrites spice/network.inc and the stage cap and resistor sizes
size: netlist
	python3 tools/size_network.py

# block testbench of the detector and mux at typical, outside the sign-off
testpath: netlist
	benches/blocks/run.sh testpath

# README results table and the S-parameter plot, from the last full sign-off run
datasheet:
	python3 tools/results_table.py build/signoff/prism_tap/spec/values.csv signoff/prism_tap.toml README.md
	python3 tools/plot_sparams.py build/signoff/prism_tap/spec/sp doc/sparams.png "signoff run, sp bench"
