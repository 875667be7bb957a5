* Deck for the kit cell list tests
xload Q 0 0 VDD VDD load SKY130_FD_SC_HD__INV_1
xreg CLK D VDD 0 0 VDD VDD Q sky130_fd_sc_hd__dfrtp_1
.end
