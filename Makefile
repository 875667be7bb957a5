# Bogsel build and test

export TMPDIR := /tmp
export TERM ?= dumb
export PDK_ROOT ?= /opt/pdk

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
CTRL_SPICE := build/netlist/bogsel_ctrl.spice
VECTORS    := $(wildcard benches/*.vec)
STIMULI    := $(VECTORS:.vec=_stimulus.spice)
GENERATED  := spice/bogsel.spice $(STIMULI)

.PHONY: all netlists generated schematics synth pattern unit signoff test clean crossings

all: netlists synth generated pattern

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing its subcircuit"; exit 1; }

include syn/ctrl.mk

# Committed generated netlists and stimuli
generated: $(GENERATED)

spice/bogsel.spice: scripts/gen_macro.tcl
	tclsh $< $@

benches/%_stimulus.spice: benches/%.vec scripts/gen_stimulus.tcl scripts/vectors.tcl
	tclsh scripts/gen_stimulus.tcl $< $@

# Periphery schematics typed out by scripts/schematics (committed; run by hand)
PERIPHERY := predecoder row_driver timing_chain boost_delay power_gate
schematics:
	for cell in $(PERIPHERY); do tclsh scripts/schematics/$$cell.tcl cells/$$cell.sch || exit 1; done

# Typical pattern run
pattern: netlists synth generated
	signoff sim $(firstword $(CONFIGS)) pattern --corner tt

# Own tests of our scripts
unit:
	@mkdir -p build
	@failed=0; passed=0; \
	for test in tests/test_*.tcl; do \
	    echo "== $$test"; \
	    tclsh $$test >build/unit.log 2>&1; status=$$?; cat build/unit.log; \
	    line=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/unit.log | tail -n 1); \
	    if [ -z "$$line" ]; then echo "$$test printed no summary"; failed=$$((failed + 1)); continue; fi; \
	    passed=$$((passed + $$(echo $$line | cut -d' ' -f1))); \
	    failed=$$((failed + $$(echo $$line | cut -d' ' -f3))); \
	    [ $$status -eq 0 ] || [ $$(echo $$line | cut -d' ' -f3) -gt 0 ] || failed=$$((failed + 1)); \
	done; \
	echo "unit: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

signoff: netlists synth generated
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists synth generated
	@mkdir -p build
	$(MAKE) unit
	$(MAKE) signoff

# Crossings of the ranges, outside CI: each block's shortest bench once at each
# crossing corner, nominal devices. Run with -j to use several cores.
CROSSING_CORNERS := ss_hot ff_low_hot ff_cold_high ss_passive_low ff_passive_high
CROSSING_BENCHES := snm assist write read wake leakage
CROSSING_LOGS    := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=build/crossings/$(corner)/%.log))

crossings: netlists synth generated $(CROSSING_LOGS)
	@grep -H -E '^(row |failed:)' $(CROSSING_LOGS)

build/crossings/%.log: crossings/bogsel_crossings.toml
	@mkdir -p $(dir $@)
	signoff sim $< $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 \
	    --out build/crossings/$*.run >$@ 2>&1 || echo "failed: $*" >>$@

clean:
	rm -rf build
