* Bogsel Tran-NBL assist: lowest level of the driven bitline, writes of data 1 and 0
.include assist_circuit.spice
xboost_delay WLEN WEN BOOST_B VDDP 0 boost_delay

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6

* data 1, BLB driven
save v(xcolumn.BL) v(xcolumn.BLB)
tran 5p 4n
wrdata assist_one.txt v(xcolumn.BL) v(xcolumn.BLB)

* data 0, BL driven
alterparam data=0
reset
save v(xcolumn.BL) v(xcolumn.BLB)
tran 5p 4n
wrdata assist_zero.txt v(xcolumn.BL) v(xcolumn.BLB)
.endc
.end
