* Deck with a cell that the good list lacks
xgate A B 0 0 VDD VDD Y sky130_fd_sc_hd__nand2_1
.end
