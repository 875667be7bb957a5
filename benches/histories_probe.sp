* Bogsel pattern: 16 unique words written and read back at 100 MHz
.include harness.spice
.include ../probe/histories_stimulus.spice
.csparam t_stop=t_stop

* Bypass keeps the last evaluation of a device whose terminals have not moved,
* which saves about a fifth of the CPU time
.option bypass=1

.control
set num_threads=1
save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15) v(xbogsel.xcore.WL0) v(xbogsel.xcore.WL5) v(xbogsel.xcore.WL10) v(xbogsel.xcore.WL15)
* Write path of columns 0 and 15, for scripts/write_path.tcl. The footer's
* gate is BOOST_B, shared by every column, so the post line's -foot names it.
set write_nodes = ( v(xbogsel.xcore.PCH_B) v(xbogsel.xcore.BOOST_B)
+ v(xbogsel.xcore.xcolumn0.xwrite_driver_plate)
+ v(xbogsel.xcore.xcolumn0.xwrite_driver_sel) v(xbogsel.xcore.xcolumn0.xwrite_driver_selb)
+ v(xbogsel.xcore.xcolumn0.bl) v(xbogsel.xcore.xcolumn0.blb) v(xbogsel.xcore.xcolumn0.q0)
+ v(xbogsel.xcore.xcolumn0.q1) v(xbogsel.xcore.xcolumn0.q2) v(xbogsel.xcore.xcolumn0.q3)
+ v(xbogsel.xcore.xcolumn0.q4) v(xbogsel.xcore.xcolumn0.q5) v(xbogsel.xcore.xcolumn0.q6)
+ v(xbogsel.xcore.xcolumn0.q7) v(xbogsel.xcore.xcolumn0.q8) v(xbogsel.xcore.xcolumn0.q9)
+ v(xbogsel.xcore.xcolumn0.q10) v(xbogsel.xcore.xcolumn0.q11) v(xbogsel.xcore.xcolumn0.q12)
+ v(xbogsel.xcore.xcolumn0.q13) v(xbogsel.xcore.xcolumn0.q14) v(xbogsel.xcore.xcolumn0.q15)
+ v(xbogsel.xcore.xcolumn0.qb0) v(xbogsel.xcore.xcolumn0.qb1) v(xbogsel.xcore.xcolumn0.qb2)
+ v(xbogsel.xcore.xcolumn0.qb3) v(xbogsel.xcore.xcolumn0.qb4) v(xbogsel.xcore.xcolumn0.qb5)
+ v(xbogsel.xcore.xcolumn0.qb6) v(xbogsel.xcore.xcolumn0.qb7) v(xbogsel.xcore.xcolumn0.qb8)
+ v(xbogsel.xcore.xcolumn0.qb9) v(xbogsel.xcore.xcolumn0.qb10) v(xbogsel.xcore.xcolumn0.qb11)
+ v(xbogsel.xcore.xcolumn0.qb12) v(xbogsel.xcore.xcolumn0.qb13) v(xbogsel.xcore.xcolumn0.qb14)
+ v(xbogsel.xcore.xcolumn0.qb15)
+ v(xbogsel.xcore.xcolumn15.xwrite_driver_plate)
+ v(xbogsel.xcore.xcolumn15.xwrite_driver_sel) v(xbogsel.xcore.xcolumn15.xwrite_driver_selb)
+ v(xbogsel.xcore.xcolumn15.bl) v(xbogsel.xcore.xcolumn15.blb) v(xbogsel.xcore.xcolumn15.q0)
+ v(xbogsel.xcore.xcolumn15.q1) v(xbogsel.xcore.xcolumn15.q2) v(xbogsel.xcore.xcolumn15.q3)
+ v(xbogsel.xcore.xcolumn15.q4) v(xbogsel.xcore.xcolumn15.q5) v(xbogsel.xcore.xcolumn15.q6)
+ v(xbogsel.xcore.xcolumn15.q7) v(xbogsel.xcore.xcolumn15.q8) v(xbogsel.xcore.xcolumn15.q9)
+ v(xbogsel.xcore.xcolumn15.q10) v(xbogsel.xcore.xcolumn15.q11) v(xbogsel.xcore.xcolumn15.q12)
+ v(xbogsel.xcore.xcolumn15.q13) v(xbogsel.xcore.xcolumn15.q14) v(xbogsel.xcore.xcolumn15.q15)
+ v(xbogsel.xcore.xcolumn15.qb0) v(xbogsel.xcore.xcolumn15.qb1) v(xbogsel.xcore.xcolumn15.qb2)
+ v(xbogsel.xcore.xcolumn15.qb3) v(xbogsel.xcore.xcolumn15.qb4) v(xbogsel.xcore.xcolumn15.qb5)
+ v(xbogsel.xcore.xcolumn15.qb6) v(xbogsel.xcore.xcolumn15.qb7) v(xbogsel.xcore.xcolumn15.qb8)
+ v(xbogsel.xcore.xcolumn15.qb9) v(xbogsel.xcore.xcolumn15.qb10) v(xbogsel.xcore.xcolumn15.qb11)
+ v(xbogsel.xcore.xcolumn15.qb12) v(xbogsel.xcore.xcolumn15.qb13) v(xbogsel.xcore.xcolumn15.qb14)
+ v(xbogsel.xcore.xcolumn15.qb15)
+ )
save $write_nodes v(xbogsel.xcore.WEN)
* uic: start from the presets, not a DC solution. The solve with every cell held
* costs about 30 s of CPU a run; latches that are not preset come up in the
* power-on reset. The step may grow to 0.1 ns between edges. At 0.5 ns the
* solver stepped over accesses and reads returned the word before.
tran 50p $&t_stop 0 0.1n uic

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata q_waves.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)

* Write word-line pulse of rows 0, 5, 10 and 15, each written before it is
* read, for scripts/wl_pulse.tcl
wrdata wl_waves.txt v(xbogsel.xcore.WL0) v(xbogsel.xcore.WL5) v(xbogsel.xcore.WL10) v(xbogsel.xcore.WL15)

* Write path, and WEN in every cycle, for scripts/write_path.tcl
wrdata write_waves.txt $write_nodes
wrdata wen_waves.txt v(xbogsel.xcore.WEN)
.endc
.end
