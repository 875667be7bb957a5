* Bogsel write without assist: the columns' BOOST_B held at the supply keeps the footers on and the Cboost plates high
.include assist_circuit.spice

* The timing chain sits where it does in the assisted decks, so a seed draws
* the same mismatch in both. Its BOOST_B output drives 16 write drivers of its
* own with their pull-downs off, the gate load of the columns', so its timing
* is that of the assisted write. The dummies come last, and their draws with
* them.
xtiming_chain GCLK WE_R PCH_B WLEN SAE WEN BOOST_CHAIN VDDP 0 timing_chain
cwire_boost_b BOOST_CHAIN 0 16f
vboost_b boost_b_source 0 {vdd}
rboost_b boost_b_source BOOST_B {r_source}
xboost_load0 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load1 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load2 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load3 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load4 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load5 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load6 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load7 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load8 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load9 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load10 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load11 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load12 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load13 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load14 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver
xboost_load15 VDDP VDDP 0 0 BOOST_CHAIN VDDP 0 write_driver

.include write_steps.spice
.end
