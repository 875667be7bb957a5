* Bogsel write without assist: the columns' BOOST_B held at the supply keeps the footers on and the Cboost plates high
.include assist_circuit.spice

* The timing chain sits where it does in the assisted decks, so a seed draws
* the same mismatch in both. Its BOOST_B output drives what BOOST_B drives in
* each of 16 write drivers, the footer's gate and the plate's two inverters
* with Cboost's plate load, so its timing is that of the assisted write. The
* dummies come last, and their draws with them. tests/test_bench_copies.tcl
* holds their sizes to the write driver's.
xtiming_chain GCLK TOGGLE WE_R WEB_R PCH_B WLEN SAE WPH WEN BOOST_CHAIN TOGGLE_PD VDDP 0 timing_chain
cwire_boost_b BOOST_CHAIN 0 16f
vboost_b boost_b_source 0 {vdd}
rboost_b boost_b_source BOOST_B {r_source}

.subckt boost_load BOOST_B VDDP VSS
xmnfoot VSS BOOST_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xmb1p PLATE_N BOOST_B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)'
xmb1n PLATE_N BOOST_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='1.5*0.29' as='1.5*0.29' pd='2*(1.5+0.29)' ps='2*(1.5+0.29)'
xmb2p PLATE PLATE_N VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xmb2n PLATE PLATE_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xcboost VSS PLATE sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1
.ends boost_load
xboost_load0 BOOST_CHAIN VDDP 0 boost_load
xboost_load1 BOOST_CHAIN VDDP 0 boost_load
xboost_load2 BOOST_CHAIN VDDP 0 boost_load
xboost_load3 BOOST_CHAIN VDDP 0 boost_load
xboost_load4 BOOST_CHAIN VDDP 0 boost_load
xboost_load5 BOOST_CHAIN VDDP 0 boost_load
xboost_load6 BOOST_CHAIN VDDP 0 boost_load
xboost_load7 BOOST_CHAIN VDDP 0 boost_load
xboost_load8 BOOST_CHAIN VDDP 0 boost_load
xboost_load9 BOOST_CHAIN VDDP 0 boost_load
xboost_load10 BOOST_CHAIN VDDP 0 boost_load
xboost_load11 BOOST_CHAIN VDDP 0 boost_load
xboost_load12 BOOST_CHAIN VDDP 0 boost_load
xboost_load13 BOOST_CHAIN VDDP 0 boost_load
xboost_load14 BOOST_CHAIN VDDP 0 boost_load
xboost_load15 BOOST_CHAIN VDDP 0 boost_load

.include write_steps.spice
.end
