* Bogsel Tran-NBL assist: driven bitline through the writes of data 1 and 0 on the macro's timing
.include assist_circuit.spice

* timing chain, as the macro connects it
xtiming_chain GCLK TOGGLE WE_R WEB_R PCH_B WLEN SAE WPH WEN BOOST_B TOGGLE_PD VDDP 0 timing_chain
cwire_boost_b BOOST_B 0 16f

.control
set num_threads=1
set nodes = ( v(vdd) v(wen) v(wlen) v(wl0) v(xcolumn.bl) v(xcolumn.blb) v(xcolumn.q0) v(xcolumn.qb0) )
set waves = assist
set step = 20p
.include write_pulse.spice
.endc
.end
