* Bogsel charge through the write driver's pull-downs after the precharge
* returns, columns 0 and 15, schematic column (device currents)
.include harness.spice
.include select_charge_stimulus.spice
.csparam t_stop=t_stop

.control
set num_threads=1
* Drain currents of the two pull-downs of columns 0 and 15
save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15) v(xbogsel.xcore.PCH_B)
save @m.xbogsel.xcore.xcolumn0.xwrite_driver.xmnbl.msky130_fd_pr__nfet_01v8[id]
save @m.xbogsel.xcore.xcolumn0.xwrite_driver.xmnblb.msky130_fd_pr__nfet_01v8[id]
save @m.xbogsel.xcore.xcolumn15.xwrite_driver.xmnbl.msky130_fd_pr__nfet_01v8[id]
save @m.xbogsel.xcore.xcolumn15.xwrite_driver.xmnblb.msky130_fd_pr__nfet_01v8[id]
* uic: start from the presets, as the pattern bench does. A 20 ps step
* limit resolves the crowbar edge.
tran 20p $&t_stop 0 0.02n uic

let i_bl_0 = @m.xbogsel.xcore.xcolumn0.xwrite_driver.xmnbl.msky130_fd_pr__nfet_01v8[id]
let i_blb_0 = @m.xbogsel.xcore.xcolumn0.xwrite_driver.xmnblb.msky130_fd_pr__nfet_01v8[id]
let i_bl_15 = @m.xbogsel.xcore.xcolumn15.xwrite_driver.xmnbl.msky130_fd_pr__nfet_01v8[id]
let i_blb_15 = @m.xbogsel.xcore.xcolumn15.xwrite_driver.xmnblb.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata q_waves.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
wrdata select_waves.txt v(xbogsel.xcore.PCH_B) i_bl_0 i_blb_0 i_bl_15 i_blb_15
.endc
.end
