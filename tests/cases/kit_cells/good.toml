# two cells

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
schematic = ""
parasitics = "c"
