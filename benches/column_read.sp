* Bogsel core read with mismatch: every column senses its far cell against 15 opposite cells
.include ../spice/column.spice
.include ../spice/bogsel.spice
.include column_read_stimulus.spice
.option klu
.csparam t_stop=t_stop

* The pins drive the core directly: CLK is GCLK, A and D are A_R and D_R,
* WE is WE_R and PD is SLEEP, and Q0..Q15 are the sense amplifiers' Q_SA.
* TOGGLE comes from the controller's own kind of register, flipping at
* every edge, and WEB_R, the inverted write register, from an inverter of WE,
* since the pins here settle half a cycle before the edge.
.subckt core_bench CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
xtoggle_register CLK TOGGLE_D VDD VSS VSS VDD VDD TOGGLE sky130_fd_sc_hd__dfrtp_1
xtoggle_inverter TOGGLE VSS VSS VDD VDD TOGGLE_D sky130_fd_sc_hd__clkinv_1
cwire_toggle TOGGLE VSS 4f
xwe_inverter WE VSS VSS VDD VDD WEB sky130_fd_sc_hd__inv_1
xcore CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE WEB TOGGLE PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDD VSS bogsel_core
.ends core_bench

* The replica register starts at 0, as the controller leaves it after a wake
.ic v(xbogsel.xtoggle_register.a_1108_47)=0 v(xbogsel.xtoggle_register.a_1283_21)={vdd}
.ic v(xbogsel.TOGGLE)=0 v(xbogsel.TOGGLE_D)={vdd}

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbogsel CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 core_bench

* each Q_SA drives its isolation cell
xload_q0 Q0 0 0 0 VDD VDD iso_q0 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q1 Q1 0 0 0 VDD VDD iso_q1 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q2 Q2 0 0 0 VDD VDD iso_q2 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q3 Q3 0 0 0 VDD VDD iso_q3 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q4 Q4 0 0 0 VDD VDD iso_q4 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q5 Q5 0 0 0 VDD VDD iso_q5 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q6 Q6 0 0 0 VDD VDD iso_q6 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q7 Q7 0 0 0 VDD VDD iso_q7 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q8 Q8 0 0 0 VDD VDD iso_q8 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q9 Q9 0 0 0 VDD VDD iso_q9 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q10 Q10 0 0 0 VDD VDD iso_q10 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q11 Q11 0 0 0 VDD VDD iso_q11 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q12 Q12 0 0 0 VDD VDD iso_q12 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q13 Q13 0 0 0 VDD VDD iso_q13 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q14 Q14 0 0 0 VDD VDD iso_q14 sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_q15 Q15 0 0 0 VDD VDD iso_q15 sky130_fd_sc_hd__lpflow_inputiso0p_1

.control
set num_threads=1
save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15)
* uic: start from the presets, not a DC solution. The solve with every cell held
* costs about 30 s of CPU a run; latches that are not preset come up in the
* power-on reset.
tran 50p $&t_stop uic

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata q_waves.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.endc
.end
