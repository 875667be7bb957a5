* Bogsel write without assist: BOOST_B held high keeps the footer on and the Cboost plate high
.include assist_circuit.spice
vboost_b boost_b_source 0 {vdd}
rboost_b boost_b_source BOOST_B {r_source}
.include write_steps.spice
.end
