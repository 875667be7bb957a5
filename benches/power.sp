* Bogsel average power at 50 MHz, writes and reads alternating on random traffic
.include harness.spice
.include power_stimulus.spice
.csparam t_stop=t_stop

* Bypass keeps the last evaluation of a device whose terminals have not moved,
* which saves about a fifth of the CPU time
.option bypass=1

.control
set num_threads=1
save i(vsupply) v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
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
wrdata supply.txt i(vsupply)
.endc
.end
