current_design bogsel_ctrl
create_clock -name clk -period 10.0000 [get_ports {CLK}]
set_clock_uncertainty 0.1000 clk
set_false_path\
    -from [get_ports {VDDP_OK}]
set_timing_derate -early 0.9500
