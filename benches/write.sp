* Bogsel assisted write: 1.5 ns word-line pulse, selected cell and disturb on the driven bitline
.include assist_circuit.spice
xboost_delay WLEN WEN BOOST_B VDDP 0 boost_delay

.include write_steps.spice
.end
