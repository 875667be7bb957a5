* Bogsel Tran-NBL assist: driven bitline through the writes of data 1 and 0
.include assist_circuit.spice
xboost_delay WLEN WEN BOOST_B VDDP 0 boost_delay

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6
set nodes = ( v(vdd) v(wl0) v(xcolumn.bl) v(xcolumn.blb) v(xcolumn.q0) v(xcolumn.qb0) )

* data 1, BLB driven
save $nodes
tran 5p 4n
wrdata assist_one.txt $nodes

* data 0, BL driven
alterparam data=0
reset
save $nodes
tran 5p 4n
wrdata assist_zero.txt $nodes
.endc
.end
