* Bogsel energy by block with the column's leaves on their own supplies, schematic column
.include energy_harness.spice
.include ../build/netlist/bitcell.spice
.include ../build/netlist/precharge.spice
.include ../build/netlist/write_driver.spice
.include ../build/netlist/sense_amp.spice
vmeter_precharge VDDP VDDP_PRECHARGE 0
vmeter_write VDDP VDDP_WRITE 0
vmeter_sense VDDP VDDP_SENSE 0
vmeter_sense_vdd VDD VDD_SENSE 0

xbogsel CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD 0
+ VDDP VDDP_CHAIN VDDP_DECODE VDD_ARRAY VDD_CTRL VDD_GATE
+ VDDP_PRECHARGE VDDP_WRITE VDDP_SENSE VDD_SENSE bogsel_split

.control
set num_threads=1
save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15)
save i(vsupply) i(vmeter_ctrl) i(vmeter_gate) i(vmeter_array) i(vmeter_chain)
+ i(vmeter_decode) i(vmeter_precharge) i(vmeter_write) i(vmeter_sense) i(vmeter_sense_vdd)
tran 50p $&t_stop 0 0.1n uic
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata q_waves.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
wrdata energy.txt i(vsupply) i(vmeter_ctrl) i(vmeter_gate) i(vmeter_array) i(vmeter_chain)
+ i(vmeter_decode) i(vmeter_precharge) i(vmeter_write) i(vmeter_sense)
+ i(vmeter_sense_vdd)
.endc
.end
