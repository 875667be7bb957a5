* Bogsel assisted write: 1.5 ns word-line pulse on the macro's timing, selected cell and disturb on the driven bitline
.include assist_circuit.spice

* timing chain, as the macro connects it
xtiming_chain GCLK TOGGLE WE_R WEB_R PCH_B WLEN SAE WPH WEN BOOST_B TOGGLE_PD VDDP 0 timing_chain
cwire_boost_b BOOST_B 0 16f

.include write_steps.spice
.end
