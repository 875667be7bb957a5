* Deck for the model deck tests
.include sub/part.spice
.include ../spice/extracted_cell.spice
.include ../spice/other_cell.spice
.param t_gap=250p t_wl_edge=150p
.param t_edge=100p
.end
