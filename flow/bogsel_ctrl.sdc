# Controller constraints at the macro's 100 MHz

current_design bogsel_ctrl

set period 10.0
set io_delay 2.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
set_input_delay $io_delay -clock clk [get_ports {CE WE A[*] D[*] PD Q_SA[*] VDDP_OK}]
set_output_delay $io_delay -clock clk [get_ports {Q[*] READY A_R[*] D_R[*] WE_R WEB_R TOGGLE SLEEP HDR_B}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CE WE A[*] D[*] PD Q_SA[*] VDDP_OK}]
set_load 0.02 [all_outputs]

# VDDP_OK comes from the rail-good detector with no relation to CLK. Its
# synchroniser is a falling-edge register, so the paths on from it to SLEEP
# and the clock-gate enable are half-cycle paths and are timed as such.
set_false_path -from [get_ports VDDP_OK]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
