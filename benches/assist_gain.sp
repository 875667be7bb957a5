* Bogsel assist gain: the same mismatch sample written with Tran-NBL and with the plain driver
.include assist_circuit.spice

* The boost delay sees WEN only in the assisted writes. With its own WEN held
* low it keeps BOOST_B high, so the plain writes run on the same devices and,
* within one run, on the same mismatch draw.
.param assist=1
vwen_boost wen_boost_source 0 pwl(0 0 1.1n 0 {1.1n+t_edge} {vdd*assist} 3.3n {vdd*assist} {3.3n+t_edge} 0)
rwen_boost wen_boost_source WEN_BOOST {r_source}
xboost_delay WLEN WEN_BOOST BOOST_B VDDP 0 boost_delay

.control
set num_threads=1
set cells = ( v(VDD) v(xcolumn.q0) v(xcolumn.qb0) v(xcolumn.q1) v(xcolumn.qb1)
+ v(xcolumn.q2) v(xcolumn.qb2) v(xcolumn.q3) v(xcolumn.qb3)
+ v(xcolumn.q4) v(xcolumn.qb4) v(xcolumn.q5) v(xcolumn.qb5)
+ v(xcolumn.q6) v(xcolumn.qb6) v(xcolumn.q7) v(xcolumn.qb7)
+ v(xcolumn.q8) v(xcolumn.qb8) v(xcolumn.q9) v(xcolumn.qb9)
+ v(xcolumn.q10) v(xcolumn.qb10) v(xcolumn.q11) v(xcolumn.qb11)
+ v(xcolumn.q12) v(xcolumn.qb12) v(xcolumn.q13) v(xcolumn.qb13)
+ v(xcolumn.q14) v(xcolumn.qb14) v(xcolumn.q15) v(xcolumn.qb15) )
set wr_singlescale
set wr_vecnames
option numdgt=6

* with Tran-NBL
save $cells
tran 10p 4.5n 0 50p
wrdata gain_one.txt $cells
alterparam data=0
reset
save $cells
tran 10p 4.5n 0 50p
wrdata gain_zero.txt $cells

* plain driver
alterparam assist=0
alterparam data=1
reset
save $cells
tran 10p 4.5n 0 50p
wrdata plain_one.txt $cells
alterparam data=0
reset
save $cells
tran 10p 4.5n 0 50p
wrdata plain_zero.txt $cells
.endc
.end
