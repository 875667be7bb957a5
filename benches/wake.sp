* Bogsel wake-up after a collapsed rail: PD falling to the first correct read, then every word read
.include harness.spice
.include wake_stimulus.spice
.csparam t_stop=t_stop

* State of a long power-down: VDDP, the periphery and VDDP_OK at 0 V, the
* header off. scripts/wake_bench.tcl adds the controller's sleep state.
.ic v(VDD)={vdd} v(PD)={vdd} v(xbogsel.VDDP)=0 v(xbogsel.VDDP_OK)=0 v(xbogsel.HDR_B)={vdd}
+ v(xbogsel.xpower_gate.HDR)=0 v(xbogsel.xpower_gate.HEADER_GATE)={vdd} v(xbogsel.xpower_gate.SENSE)={vdd}

* Bypass keeps the last evaluation of a device whose terminals have not moved
.option bypass=1

.control
set num_threads=1
save v(PD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15) v(xbogsel.VDDP) v(CLK) v(READY) v(xbogsel.VDDP_OK)
* uic: start from the presets, not a DC solution, which would bring VDDP up.
* The step may grow to 0.1 ns. With steps of 1 to 2 ns the solver stepped over
* reads and Q kept the word before.
tran 50p $&t_stop 0 0.1n uic

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata wake_waves.txt v(PD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xbogsel.VDDP) v(CLK) v(READY) v(xbogsel.VDDP_OK)
.endc
.end
