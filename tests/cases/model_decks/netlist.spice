* Netlist of a run
.subckt timing_chain A B
r1 A B 1
.ends
.SUBCKT Column A B C
r1 A B 1
r2 B C 1
.ENDS
.subckt power_gate A B
r1 A B 1
.ends
