* Bogsel model bench: short whole-macro read of row 15 after row 0
.include ../harness.spice
.include read_stimulus.spice
.csparam t_stop=t_stop

* Bypass keeps the last evaluation of a device whose terminals have not moved,
* which saves about a fifth of the CPU time
.option bypass=1

.control
set num_threads=1
save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15)
save v(xbogsel.GCLK) v(xbogsel.xcore.WL15) v(xbogsel.xcore.SAE) v(xbogsel.Q_SA0)
* uic: start from the presets, as the read bench does
tran 50p $&t_stop uic

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata read_waves.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xbogsel.GCLK) v(xbogsel.xcore.WL15) v(xbogsel.xcore.SAE)
+ v(xbogsel.Q_SA0)
.endc
.end
