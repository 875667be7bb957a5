* A cell that the run's netlist lacks
.subckt helper A B
r1 A B 1
.ends helper
