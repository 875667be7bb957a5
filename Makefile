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

.PHONY: all netlists generated schematics synth pattern unit signoff test assist-margin clean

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

# Write margin with and without Tran-NBL: 40 samples at fs_cold for each
# supply and WLEN pulse (outside CI, about 125 CPU minutes). signoff exits
# non-zero on every case where a sample misses its write, so the sample
# count in write_margin.tcl is what catches a crashed run.
MARGIN_CONFIG   := benches/margin/assist_margin.toml
MARGIN_SUPPLIES := 1.62 1.5
MARGIN_PULSES   := 1.5 0.2 0.15 0.1
MARGIN_JOBS     ?= 2
assist-margin: netlists
	@mkdir -p build/margin
	@rm -f build/margin/summary.txt
	@for bench in assisted unassisted; do \
	    for vdd in $(MARGIN_SUPPLIES); do \
	        for pulse in $(MARGIN_PULSES); do \
	            out=build/margin/$$bench-$$vdd-$$pulse; \
	            signoff sim -j $(MARGIN_JOBS) $(MARGIN_CONFIG) $$bench --corner fs_cold --samples 40 \
	                --at vdd=$$vdd --at t_pulse=$${pulse}e-9 --out $$out >$$out.log 2>&1; \
	            figures=$$(tclsh scripts/write_margin.tcl $$out 40) || exit 1; \
	            echo "$$bench $$vdd V $$pulse ns:" $$figures | tee -a build/margin/summary.txt; \
	        done; \
	    done; \
	done

clean:
	rm -rf build
