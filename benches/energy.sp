* Bogsel energy of a read, a write and an idle cycle by block, extracted column
.include energy_harness.spice
vmeter_column VDDP VDDP_COLUMN 0

xbogsel CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD 0
+ VDDP VDDP_CHAIN VDDP_DECODE VDDP_COLUMN VDD_ARRAY VDD_CTRL VDD_GATE bogsel_metered

.control
set num_threads=1
save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15)
save i(vsupply) i(vmeter_ctrl) i(vmeter_gate) i(vmeter_array) i(vmeter_chain)
+ i(vmeter_decode) i(vmeter_column)
tran 50p $&t_stop 0 0.1n uic
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata q_waves.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
wrdata energy.txt i(vsupply) i(vmeter_ctrl) i(vmeter_gate) i(vmeter_array) i(vmeter_chain)
+ i(vmeter_decode) i(vmeter_column)
.endc
.end
