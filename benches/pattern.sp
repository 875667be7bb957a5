* Bogsel pattern: 16 unique words written and read back at 100 MHz
.include harness.spice
.include pattern_stimulus.spice
.csparam t_stop=t_stop
.csparam vdd_level={vdd}

.control
set num_threads=1
save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15) v(xbogsel.xcore.WL0) v(xbogsel.xcore.WL5) v(xbogsel.xcore.WL10) v(xbogsel.xcore.WL15)
tran 50p $&t_stop

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata q_waves.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)

* write word-line pulse: rows 0, 5, 10 and 15 are written before they are read
let half = vdd_level / 2
meas tran wl0 trig v(xbogsel.xcore.WL0) val=$&half rise=1 targ v(xbogsel.xcore.WL0) val=$&half fall=1
meas tran wl5 trig v(xbogsel.xcore.WL5) val=$&half rise=1 targ v(xbogsel.xcore.WL5) val=$&half fall=1
meas tran wl10 trig v(xbogsel.xcore.WL10) val=$&half rise=1 targ v(xbogsel.xcore.WL10) val=$&half fall=1
meas tran wl15 trig v(xbogsel.xcore.WL15) val=$&half rise=1 targ v(xbogsel.xcore.WL15) val=$&half fall=1
let widths = vector(4)
let widths[0] = wl0
let widths[1] = wl5
let widths[2] = wl10
let widths[3] = wl15
let shortest = vecmin(widths) * 1e9
echo "wl_write_ns = $&shortest"
.endc
.end
