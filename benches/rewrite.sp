* Bogsel Tran-NBL dip in writes that flip the selected cell and in writes of the word it already holds
.include assist_circuit.spice

* timing chain, as the macro connects it
xtiming_chain GCLK TOGGLE WE_R WEB_R PCH_B WLEN SAE WPH WEN BOOST_B TOGGLE_PD VDDP 0 timing_chain
cwire_boost_b BOOST_B 0 16f

* Four writes into row 0 of the measured column, data 1 and 0, each once onto
* the complement (the cell flips) and once onto the data itself (nothing
* flips). The other 15 cells hold the data in every write, so their low nodes
* sit on the driven bitline and none of them gives it charge. PA0 and PB0 stay
* high, so WL0 follows the chain's WLEN as in the macro. The cells of the 15
* load columns on WL0 start at the complement and flip in every write.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6
set nodes = ( v(vdd) v(wl0) v(xcolumn.bl) v(xcolumn.blb)
+ v(xcolumn.q0) v(xcolumn.qb0) v(xcolumn.q1) v(xcolumn.qb1)
+ v(xcolumn.q2) v(xcolumn.qb2) v(xcolumn.q3) v(xcolumn.qb3)
+ v(xcolumn.q4) v(xcolumn.qb4) v(xcolumn.q5) v(xcolumn.qb5)
+ v(xcolumn.q6) v(xcolumn.qb6) v(xcolumn.q7) v(xcolumn.qb7)
+ v(xcolumn.q8) v(xcolumn.qb8) v(xcolumn.q9) v(xcolumn.qb9)
+ v(xcolumn.q10) v(xcolumn.qb10) v(xcolumn.q11) v(xcolumn.qb11)
+ v(xcolumn.q12) v(xcolumn.qb12) v(xcolumn.q13) v(xcolumn.qb13)
+ v(xcolumn.q14) v(xcolumn.qb14) v(xcolumn.q15) v(xcolumn.qb15) )

foreach data 1 0
  foreach flip 1 0
    if $data = 1
      set write = one
    else
      set write = zero
    end
    if $flip = 1
      set start = flip
      let row0 = 1 - $data
    else
      set start = held
      let row0 = $data
    end
    alterparam data=$data
    alterparam start_row0=$&row0
    alterparam start_rows=$data
    reset
    save $nodes

    * To WL0's fall, then 0.5 ns for the cells to settle. The kick peaks
    * within about 50 ps of WL0's rise, so the step is held to 10 ps.
    stop when v(wl0) > $&half
    tran 10p 100n 0 10p
    delete all
    stop when v(wl0) < $&half
    resume
    delete all
    let run_end = time[length(time) - 1] + 0.5n
    stop when time > $&run_end
    resume
    delete all
    wrdata rewrite_{$write}_{$start}.txt $nodes
  end
end
.endc
.end
