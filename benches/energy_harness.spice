* Energy harness: the macro with a supply pin for each block, an ammeter on
* each, the supply through 1 ohm and one inverter on each output

.option klu
.option bypass=1
.include ../build/netlist/bogsel_ctrl.spice
.include ../spice/column.spice
.include ../spice/bogsel_metered.spice
.include energy_stimulus.spice
.include output_loads.spice
.csparam t_stop=t_stop

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1

* VDD side
vmeter_ctrl VDD VDD_CTRL 0
vmeter_gate VDD VDD_GATE 0
vmeter_array VDD VDD_ARRAY 0

* VDDP side, behind the header
vmeter_chain VDDP VDDP_CHAIN 0
vmeter_decode VDDP VDDP_DECODE 0
