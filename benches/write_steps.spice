* Write steps shared by the write benches: data 1, then data 0, with the
* cells of the measured column, WEN and the word line saved
.control
set num_threads=1
set nodes = ( v(vdd) v(xcolumn.q0) v(xcolumn.qb0) v(xcolumn.q1) v(xcolumn.qb1)
+ v(xcolumn.q2) v(xcolumn.qb2) v(xcolumn.q3) v(xcolumn.qb3)
+ v(xcolumn.q4) v(xcolumn.qb4) v(xcolumn.q5) v(xcolumn.qb5)
+ v(xcolumn.q6) v(xcolumn.qb6) v(xcolumn.q7) v(xcolumn.qb7)
+ v(xcolumn.q8) v(xcolumn.qb8) v(xcolumn.q9) v(xcolumn.qb9)
+ v(xcolumn.q10) v(xcolumn.qb10) v(xcolumn.q11) v(xcolumn.qb11)
+ v(xcolumn.q12) v(xcolumn.qb12) v(xcolumn.q13) v(xcolumn.qb13)
+ v(xcolumn.q14) v(xcolumn.qb14) v(xcolumn.q15) v(xcolumn.qb15)
+ v(wen) v(wlen) v(wl0) )
set waves = write

* scripts/write_cells.tcl decides written and flipped, and interpolates the
* flip time, which moved by 0.3 ps between a 10 ps and a 50 ps step limit at
* fs_cold. scripts/write_timing.tcl takes WEN's head start and the word-line pulse.
set step = 50p
.include write_pulse.spice
.endc
