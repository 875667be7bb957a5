* Whole-macro harness: supply through 1 ohm, the macro, and one inverter on each output

* KLU solves the macro about twice as fast as the default sparse solver, with
* the same waveforms
.option klu
.include ../build/netlist/bogsel_ctrl.spice
.include ../spice/column.spice
.include ../spice/bogsel.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1

xbogsel CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD 0 bogsel

.include output_loads.spice
