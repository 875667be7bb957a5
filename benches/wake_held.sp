* Bogsel wake-up: PD falling to the first correct read after 1 us of power-down at four phases
.include harness.spice
.include wake_held_stimulus.spice
.csparam t_stop=t_stop

* The clock stops for microseconds, so the time step may grow to 50 ns

.control
set num_threads=1
save v(PD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15) v(xbogsel.VDDP) v(CLK) v(READY)
* uic: start from the presets, not a DC solution. The solve with every cell held
* costs about 30 s of CPU a run; latches that are not preset come up in the
* power-on reset.
tran 50p $&t_stop 0 50n uic

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata wake_waves.txt v(PD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xbogsel.VDDP) v(CLK) v(READY)
.endc
.end
