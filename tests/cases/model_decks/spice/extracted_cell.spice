* A cell that the run's netlist also defines
.subckt column A B
r1 A B 1
.ends column
