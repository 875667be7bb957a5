# Controller synthesis and its transistor netlist

CTRL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

synth: build/syn/bogsel_ctrl.v $(CTRL_SPICE)

build/syn/bogsel_ctrl.v: rtl/bogsel_ctrl.sv syn/synth.tcl
	@mkdir -p build/syn
	yosys -q -l build/syn/bogsel_ctrl.log -c syn/synth.tcl
	@grep -m1 ' cells$$' build/syn/bogsel_ctrl.stat

$(CTRL_SPICE): build/syn/bogsel_ctrl.v scripts/gate_to_spice.tcl
	tclsh scripts/gate_to_spice.tcl $< $(CTRL_CELLS) $@
