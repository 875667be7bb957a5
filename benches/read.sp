* Bogsel worst read: access time and bitline split at sense enable
.include harness.spice
.include read_stimulus.spice
.csparam t_stop=t_stop

* Bypass keeps the last evaluation of a device whose terminals have not moved,
* which saves about a fifth of the CPU time
.option bypass=1

.control
set num_threads=1
save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15) v(xbogsel.xcore.SAE)
save v(xbogsel.GCLK) v(xbogsel.A_R3) v(xbogsel.xcore.WL15) v(xbogsel.Q_SA0)
save v(xbogsel.xcore.WEN)
save v(xbogsel.xcore.xcolumn0.BL) v(xbogsel.xcore.xcolumn0.BLB)
save v(xbogsel.xcore.xcolumn1.BL) v(xbogsel.xcore.xcolumn1.BLB)
save v(xbogsel.xcore.xcolumn2.BL) v(xbogsel.xcore.xcolumn2.BLB)
save v(xbogsel.xcore.xcolumn3.BL) v(xbogsel.xcore.xcolumn3.BLB)
save v(xbogsel.xcore.xcolumn4.BL) v(xbogsel.xcore.xcolumn4.BLB)
save v(xbogsel.xcore.xcolumn5.BL) v(xbogsel.xcore.xcolumn5.BLB)
save v(xbogsel.xcore.xcolumn6.BL) v(xbogsel.xcore.xcolumn6.BLB)
save v(xbogsel.xcore.xcolumn7.BL) v(xbogsel.xcore.xcolumn7.BLB)
save v(xbogsel.xcore.xcolumn8.BL) v(xbogsel.xcore.xcolumn8.BLB)
save v(xbogsel.xcore.xcolumn9.BL) v(xbogsel.xcore.xcolumn9.BLB)
save v(xbogsel.xcore.xcolumn10.BL) v(xbogsel.xcore.xcolumn10.BLB)
save v(xbogsel.xcore.xcolumn11.BL) v(xbogsel.xcore.xcolumn11.BLB)
save v(xbogsel.xcore.xcolumn12.BL) v(xbogsel.xcore.xcolumn12.BLB)
save v(xbogsel.xcore.xcolumn13.BL) v(xbogsel.xcore.xcolumn13.BLB)
save v(xbogsel.xcore.xcolumn14.BL) v(xbogsel.xcore.xcolumn14.BLB)
save v(xbogsel.xcore.xcolumn15.BL) v(xbogsel.xcore.xcolumn15.BLB)
* uic: start from the presets, not a DC solution; the four reset cycles
* settle the periphery before the first read
tran 50p $&t_stop uic

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata q_waves.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)

wrdata split_waves.txt v(xbogsel.xcore.SAE) v(xbogsel.xcore.xcolumn0.BL) v(xbogsel.xcore.xcolumn0.BLB) v(xbogsel.xcore.xcolumn1.BL) v(xbogsel.xcore.xcolumn1.BLB) v(xbogsel.xcore.xcolumn2.BL) v(xbogsel.xcore.xcolumn2.BLB) v(xbogsel.xcore.xcolumn3.BL) v(xbogsel.xcore.xcolumn3.BLB) v(xbogsel.xcore.xcolumn4.BL) v(xbogsel.xcore.xcolumn4.BLB) v(xbogsel.xcore.xcolumn5.BL) v(xbogsel.xcore.xcolumn5.BLB) v(xbogsel.xcore.xcolumn6.BL) v(xbogsel.xcore.xcolumn6.BLB) v(xbogsel.xcore.xcolumn7.BL) v(xbogsel.xcore.xcolumn7.BLB) v(xbogsel.xcore.xcolumn8.BL) v(xbogsel.xcore.xcolumn8.BLB) v(xbogsel.xcore.xcolumn9.BL) v(xbogsel.xcore.xcolumn9.BLB) v(xbogsel.xcore.xcolumn10.BL) v(xbogsel.xcore.xcolumn10.BLB) v(xbogsel.xcore.xcolumn11.BL) v(xbogsel.xcore.xcolumn11.BLB) v(xbogsel.xcore.xcolumn12.BL) v(xbogsel.xcore.xcolumn12.BLB) v(xbogsel.xcore.xcolumn13.BL) v(xbogsel.xcore.xcolumn13.BLB) v(xbogsel.xcore.xcolumn14.BL) v(xbogsel.xcore.xcolumn14.BLB) v(xbogsel.xcore.xcolumn15.BL) v(xbogsel.xcore.xcolumn15.BLB)

* read path of row 15 after row 0 (CLK at 55 ns), bit 0 rising, for scripts/path.tcl
wrdata path_waves.txt v(CLK) v(xbogsel.GCLK) v(xbogsel.A_R3) v(xbogsel.xcore.WL15) v(xbogsel.xcore.SAE)
+ v(xbogsel.Q_SA0) v(Q0) v(xbogsel.xcore.xcolumn0.BL) v(xbogsel.xcore.xcolumn0.BLB)

* WEN in every cycle, for scripts/write_path.tcl
wrdata wen_waves.txt v(xbogsel.xcore.WEN)
.endc
.end
