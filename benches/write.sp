* Bogsel assisted write: 1.5 ns word-line pulse, selected cell and disturb on the driven bitline
.include assist_circuit.spice

.control
set num_threads=1
save v(VDD) v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(xcolumn.xcell1.q) v(xcolumn.xcell1.qb)
+ v(xcolumn.xcell2.q) v(xcolumn.xcell2.qb) v(xcolumn.xcell3.q) v(xcolumn.xcell3.qb)
+ v(xcolumn.xcell4.q) v(xcolumn.xcell4.qb) v(xcolumn.xcell5.q) v(xcolumn.xcell5.qb)
+ v(xcolumn.xcell6.q) v(xcolumn.xcell6.qb) v(xcolumn.xcell7.q) v(xcolumn.xcell7.qb)
+ v(xcolumn.xcell8.q) v(xcolumn.xcell8.qb) v(xcolumn.xcell9.q) v(xcolumn.xcell9.qb)
+ v(xcolumn.xcell10.q) v(xcolumn.xcell10.qb) v(xcolumn.xcell11.q) v(xcolumn.xcell11.qb)
+ v(xcolumn.xcell12.q) v(xcolumn.xcell12.qb) v(xcolumn.xcell13.q) v(xcolumn.xcell13.qb)
+ v(xcolumn.xcell14.q) v(xcolumn.xcell14.qb) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)
tran 5p 4.5n

* The word line falls at about 3.2 ns, so 4.5 ns leaves over a nanosecond for
* the cells to settle. The selected cell's start is sampled at 1.4 ns, before
* the word line rises; scripts/write_cells.tcl decides written and flipped.
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata write_cells.txt v(VDD) v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(xcolumn.xcell1.q) v(xcolumn.xcell1.qb) v(xcolumn.xcell2.q) v(xcolumn.xcell2.qb) v(xcolumn.xcell3.q) v(xcolumn.xcell3.qb) v(xcolumn.xcell4.q) v(xcolumn.xcell4.qb) v(xcolumn.xcell5.q) v(xcolumn.xcell5.qb) v(xcolumn.xcell6.q) v(xcolumn.xcell6.qb) v(xcolumn.xcell7.q) v(xcolumn.xcell7.qb) v(xcolumn.xcell8.q) v(xcolumn.xcell8.qb) v(xcolumn.xcell9.q) v(xcolumn.xcell9.qb) v(xcolumn.xcell10.q) v(xcolumn.xcell10.qb) v(xcolumn.xcell11.q) v(xcolumn.xcell11.qb) v(xcolumn.xcell12.q) v(xcolumn.xcell12.qb) v(xcolumn.xcell13.q) v(xcolumn.xcell13.qb) v(xcolumn.xcell14.q) v(xcolumn.xcell14.qb) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)
.endc
.end
