# Bogsel build and test

export TMPDIR := /tmp
export TERM ?= dumb

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/bogsel.toml

LEAVES   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CTRL_SPICE := build/netlist/bogsel_ctrl.spice

.PHONY: all netlists synth pattern test unit signoff clean

all: netlists synth pattern

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing its subcircuit"; exit 1; }

clean:
	rm -rf build
