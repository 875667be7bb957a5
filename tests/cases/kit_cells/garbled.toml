[[cell]]
name = "sky130_fd_sc_hd__inv_1"
schematic = ""
parasitics = c
