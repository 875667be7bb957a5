* One sky130_fd_sc_hd inverter on each output of the macro
xload_ready READY 0 0 VDD VDD load_ready sky130_fd_sc_hd__inv_1
xload_q0 Q0 0 0 VDD VDD load_q0 sky130_fd_sc_hd__inv_1
xload_q1 Q1 0 0 VDD VDD load_q1 sky130_fd_sc_hd__inv_1
xload_q2 Q2 0 0 VDD VDD load_q2 sky130_fd_sc_hd__inv_1
xload_q3 Q3 0 0 VDD VDD load_q3 sky130_fd_sc_hd__inv_1
xload_q4 Q4 0 0 VDD VDD load_q4 sky130_fd_sc_hd__inv_1
xload_q5 Q5 0 0 VDD VDD load_q5 sky130_fd_sc_hd__inv_1
xload_q6 Q6 0 0 VDD VDD load_q6 sky130_fd_sc_hd__inv_1
xload_q7 Q7 0 0 VDD VDD load_q7 sky130_fd_sc_hd__inv_1
xload_q8 Q8 0 0 VDD VDD load_q8 sky130_fd_sc_hd__inv_1
xload_q9 Q9 0 0 VDD VDD load_q9 sky130_fd_sc_hd__inv_1
xload_q10 Q10 0 0 VDD VDD load_q10 sky130_fd_sc_hd__inv_1
xload_q11 Q11 0 0 VDD VDD load_q11 sky130_fd_sc_hd__inv_1
xload_q12 Q12 0 0 VDD VDD load_q12 sky130_fd_sc_hd__inv_1
xload_q13 Q13 0 0 VDD VDD load_q13 sky130_fd_sc_hd__inv_1
xload_q14 Q14 0 0 VDD VDD load_q14 sky130_fd_sc_hd__inv_1
xload_q15 Q15 0 0 VDD VDD load_q15 sky130_fd_sc_hd__inv_1
