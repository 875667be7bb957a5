# Synthesis of bogsel_ctrl onto sky130_fd_sc_hd at tt

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/syn
file mkdir $out

yosys read_liberty -lib $liberty
# read_slang reorders the module ports, and the SPICE subcircuit takes its port
# order from the netlist, so we use the built-in reader.
yosys read_verilog -sv rtl/bogsel_ctrl.sv
yosys hierarchy -check -top bogsel_ctrl
yosys synth -flatten -top bogsel_ctrl

# Mapping, with abc kept off the power-management and delay cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
yosys opt_clean -purge
yosys check -assert

yosys tee -o $out/bogsel_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nodec $out/bogsel_ctrl.v
