* Bogsel write without assist: BOOST_B held high keeps the footer on and the Cboost plate high
.include assist_circuit.spice

* The boost delay is kept with its output left open, so that this deck holds
* the devices of the assisted one in the same order and a seed draws the same
* mismatch in both.
xboost_delay WLEN WEN BOOST_OPEN VDDP 0 boost_delay
vboost_b boost_b_source 0 {vdd}
rboost_b boost_b_source BOOST_B {r_source}
.include write_steps.spice
.end
