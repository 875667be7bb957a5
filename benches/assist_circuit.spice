* Tran-NBL write circuit shared by the assist and write benches
.option klu bypass=1
.include ../spice/column.spice
.include ../build/netlist/bitcell.spice
.include ../build/netlist/precharge.spice
.include ../build/netlist/write_driver.spice
.include ../build/netlist/sense_amp.spice

* One cell, precharge and write driver of each other column on WL0, and its
* sense amplifier's WPH inverter with the foot it drives, the only part of the
* amplifier that switches in a write besides what follows the bitline (sizes
* held to the amplifier's by tests/test_bench_copies.tcl). A cell, precharge,
* write driver and sense amplifier gave 19.1 fF of bitline over a full swing
* at tt with the isolation open, the amplifier alone 15.7 fF, so with the
* amplifier's share the other 15 cells and the wire are lumped to 24.2 fF to
* match the 27.6 fF of the drawn column (figures of the column as drawn before
* WPH took the amplifier's set and reset inverters off their rails in writes).
* Fewer devices: ngspice's set-up time of the kit's devices grows faster than
* their number, and each of the 240 write runs in CI pays it twice.
.subckt load_column WL PCH_B D_R WEN BOOST_B SAE WPH SLEEP VDDP VDD VSS
xcell BL BLB WL VDD VSS Q QB bitcell
xprecharge BL BLB PCH_B VDDP precharge
xwrite_driver BL BLB D_R WEN BOOST_B VDDP VSS write_driver
xmwenp WPH_B WPH VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad='1.26*0.29' as='1.26*0.29' pd='2*(1.26+0.29)' ps='2*(1.26+0.29)'
xmwenn WPH_B WPH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)'
xminvf INV_VSS WPH_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
cbitline_bl BL VSS 24.2f
cbitline_blb BLB VSS 24.2f
.ends load_column

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
vperiphery vddp_source 0 {vdd}
rperiphery vddp_source VDDP 1

* One write of D = data into row 0 at the GCLK edge from t_clock. The cycle
* before was a read of the complement, so WE_R rises and every D_R flips at
* that edge.
.param r_source=500 t_edge=100p data=1 t_pulse=1.5n t_clock=0.2n
.csparam supply={vdd}
.csparam half={vdd/2}
.csparam pulse={t_pulse}
.csparam edge={t_edge}
* first estimate of row driver 0's turn-off delay, from PA0's fall to WL0's
* fall through half the supply (0.27 to 0.32 ns at ss and fs_cold, 0.79 ns
* at 1.05 V); each write measures its own
.param t_off=0.3n
.csparam t_off={t_off}
vclk gclk_source 0 pwl(0 0 {t_clock} 0 {t_clock+t_edge} {vdd})
rclk gclk_source GCLK {r_source}
vwe we_source 0 {vdd}
rwe we_source WE {r_source}
vdata data_source 0 {vdd*data}
rdata data_source D {r_source}
vsleep sleep_source 0 0
rsleep sleep_source SLEEP {r_source}

* Write, replica and data registers of the controller, on VDD as in the
* macro, one data register a column. The address registers drive nothing
* here. TOGGLE flips at the edge, as at every access. The data registers take
* GCLK here; in the macro their clock gate of their own passes the same edge
* of a write.
xwrite_register GCLK WE VDD 0 0 VDD VDD WE_R sky130_fd_sc_hd__dfrtp_1
xdata_register0 GCLK D VDD 0 0 VDD VDD D_R0 sky130_fd_sc_hd__dfrtp_1
* The 15 load columns take one four-drive register, not one register each:
* fewer devices to set up. Against one register a column it moved the assist
* bench's dip by at most 1.1 mV and the depth at the trip by at most 2.5 mV at
* ss and ff (together with the trimmed sense amplifiers); the D_RL edge itself
* was not compared.
xdata_register_load GCLK D VDD 0 0 VDD VDD D_RL sky130_fd_sc_hd__dfrtp_4

* Predecoded row 0. The control steps hold PA0 high until WL0 has risen, then
* let it fall so that WL0 is high for t_pulse.
vpa0 pa0_source 0 pwl(0 {vdd} 1 {vdd})
rpa0 pa0_source PA0 {r_source}
vpb0 pb0_source 0 {vdd}
rpb0 pb0_source PB0 {r_source}
vpa_other pa_other_source 0 0
rpa_other pa_other_source PA_OTHER {r_source}
vpb_other pb_other_source 0 0
rpb_other pb_other_source PB_OTHER {r_source}

* row drivers, row r on PA(r mod 4) and PB(r div 4)
xrow_driver0 PA0 PB0 WLEN SLEEP WL0 VDDP 0 row_driver
xrow_driver1 PA_OTHER PB0 WLEN SLEEP WL1 VDDP 0 row_driver
xrow_driver2 PA_OTHER PB0 WLEN SLEEP WL2 VDDP 0 row_driver
xrow_driver3 PA_OTHER PB0 WLEN SLEEP WL3 VDDP 0 row_driver
xrow_driver4 PA0 PB_OTHER WLEN SLEEP WL4 VDDP 0 row_driver
xrow_driver5 PA_OTHER PB_OTHER WLEN SLEEP WL5 VDDP 0 row_driver
xrow_driver6 PA_OTHER PB_OTHER WLEN SLEEP WL6 VDDP 0 row_driver
xrow_driver7 PA_OTHER PB_OTHER WLEN SLEEP WL7 VDDP 0 row_driver
xrow_driver8 PA0 PB_OTHER WLEN SLEEP WL8 VDDP 0 row_driver
xrow_driver9 PA_OTHER PB_OTHER WLEN SLEEP WL9 VDDP 0 row_driver
xrow_driver10 PA_OTHER PB_OTHER WLEN SLEEP WL10 VDDP 0 row_driver
xrow_driver11 PA_OTHER PB_OTHER WLEN SLEEP WL11 VDDP 0 row_driver
xrow_driver12 PA0 PB_OTHER WLEN SLEEP WL12 VDDP 0 row_driver
xrow_driver13 PA_OTHER PB_OTHER WLEN SLEEP WL13 VDDP 0 row_driver
xrow_driver14 PA_OTHER PB_OTHER WLEN SLEEP WL14 VDDP 0 row_driver
xrow_driver15 PA_OTHER PB_OTHER WLEN SLEEP WL15 VDDP 0 row_driver

* The measured column and 15 load columns, each on its own D_R. Their BOOST_B
* is the chain's output in the assisted decks and a held level in the plain
* ones, so the decks instantiate the timing chain after this file.
xcolumn WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B D_R0 WEN BOOST_B SAE WPH SLEEP Q_SA VDDP VDD 0 column
xload1 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload2 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload3 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload4 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload5 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload6 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload7 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload8 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload9 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload10 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload11 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload12 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload13 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload14 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column
xload15 WL0 PCH_B D_RL WEN BOOST_B SAE WPH SLEEP VDDP VDD 0 load_column

* The inverted write register and the replica register come after the
* columns, so that adding them left the mismatch draws of the devices above
* as they were
xwrite_inverter WE 0 0 VDD VDD WE_N sky130_fd_sc_hd__clkinv_1
xwrite_register_b GCLK WE_N VDD 0 0 VDD VDD WEB_R sky130_fd_sc_hd__dfrtp_1
xtoggle_register GCLK TOGGLE_D VDD 0 0 VDD VDD TOGGLE sky130_fd_sc_hd__dfrtp_1
xtoggle_inverter TOGGLE 0 0 VDD VDD TOGGLE_D sky130_fd_sc_hd__clkinv_1

* wire estimates, as in the macro
cwire_gclk GCLK 0 6f
cwire_toggle TOGGLE 0 4f
cwire_toggle_pd TOGGLE_PD 0 10f
cwire_wlen WLEN 0 14f
cwire_pch_b PCH_B 0 16f
cwire_sae SAE 0 16f
cwire_wph WPH 0 16f
cwire_wen WEN 0 16f
cwire_pa0 PA0 0 10f
cwire_pb0 PB0 0 10f
cwire_d_r0 D_R0 0 3f
cwire_d_rl D_RL 0 45f
cwire_wl0 WL0 0 12f
cwire_wl1 WL1 0 12f
cwire_wl2 WL2 0 12f
cwire_wl3 WL3 0 12f
cwire_wl4 WL4 0 12f
cwire_wl5 WL5 0 12f
cwire_wl6 WL6 0 12f
cwire_wl7 WL7 0 12f
cwire_wl8 WL8 0 12f
cwire_wl9 WL9 0 12f
cwire_wl10 WL10 0 12f
cwire_wl11 WL11 0 12f
cwire_wl12 WL12 0 12f
cwire_wl13 WL13 0 12f
cwire_wl14 WL14 0 12f
cwire_wl15 WL15 0 12f

* Registers: the slave latch holds the read cycle's WE_R = 0 and D_R =
* complement of the data, while the open master already passes the new D.
* The chain's start latch is at rest. A DC solution can leave any of these
* latches at its metastable point.
.ic v(xwrite_register.a_1108_47)=0 v(xwrite_register.a_1283_21)={vdd}
.ic v(xwrite_register_b.a_1108_47)={vdd} v(xwrite_register_b.a_1283_21)=0
.ic v(xtoggle_register.a_1108_47)=0 v(xtoggle_register.a_1283_21)={vdd}
.ic v(xdata_register0.a_1108_47)={vdd*(1-data)} v(xdata_register0.a_1283_21)={vdd*data}
.ic v(xdata_register_load.a_1108_47)={vdd*(1-data)} v(xdata_register_load.a_1283_21)={vdd*data}
.ic v(xtiming_chain.active)=0 v(xtiming_chain.hold)={vdd}

* Rest levels of the idle macro, held through the DC solution: supplies,
* inputs and register outputs, the chain's outputs and its high nodes, and
* every row driver's WLB.
.ic v(VDD)={vdd} v(VDDP)={vdd} v(WE)={vdd} v(D)={vdd*data} v(PA0)={vdd} v(PB0)={vdd}
.ic v(WE_R)=0 v(WEB_R)={vdd} v(WE_N)=0 v(D_R0)={vdd*(1-data)} v(D_RL)={vdd*(1-data)} v(TOGGLE)=0 v(TOGGLE_D)={vdd}
.ic v(PCH_B)=0 v(WLEN)=0 v(SAE)=0 v(WPH)=0 v(WEN)=0 v(BOOST_B)={vdd}
.ic v(xtiming_chain.gclk_d1)={vdd} v(xtiming_chain.gclk_db)={vdd} v(xtiming_chain.set_b)={vdd}
.ic v(xtiming_chain.reset_b)={vdd} v(xtiming_chain.mrs_p)={vdd} v(xtiming_chain.read)={vdd}
.ic v(xtiming_chain.line1_b)={vdd} v(xtiming_chain.line2_b)={vdd} v(xtiming_chain.line3_b)={vdd}
.ic v(xtiming_chain.line4_b)={vdd} v(xtiming_chain.line5_b)={vdd} v(xtiming_chain.line6_b)={vdd}
.ic v(xtiming_chain.line7_b)={vdd} v(xtiming_chain.line8_b)={vdd} v(xtiming_chain.line9_b)={vdd}
.ic v(xtiming_chain.line10_b)={vdd} v(xtiming_chain.line11_b)={vdd} v(xtiming_chain.line12_b)={vdd}
.ic v(xtiming_chain.active_b)={vdd} v(xtiming_chain.read_end_b)={vdd} v(xtiming_chain.t7_b)={vdd}
.ic v(xtiming_chain.wlen_read_b)={vdd} v(xtiming_chain.t6_n)={vdd} v(xtiming_chain.t6_wn)={vdd}
.ic v(xtiming_chain.wlen_write_b)={vdd} v(xtiming_chain.t6_b)={vdd} v(xtiming_chain.sae_b)={vdd}
.ic v(xtiming_chain.wen_b)={vdd} v(xtiming_chain.wph_b)={vdd}
.ic v(xrow_driver0.wlb)={vdd} v(xrow_driver1.wlb)={vdd} v(xrow_driver2.wlb)={vdd} v(xrow_driver3.wlb)={vdd}
.ic v(xrow_driver4.wlb)={vdd} v(xrow_driver5.wlb)={vdd} v(xrow_driver6.wlb)={vdd} v(xrow_driver7.wlb)={vdd}
.ic v(xrow_driver8.wlb)={vdd} v(xrow_driver9.wlb)={vdd} v(xrow_driver10.wlb)={vdd} v(xrow_driver11.wlb)={vdd}
.ic v(xrow_driver12.wlb)={vdd} v(xrow_driver13.wlb)={vdd} v(xrow_driver14.wlb)={vdd} v(xrow_driver15.wlb)={vdd}

* Every cell on WL0 and in the measured column starts with the complement of
* the data, unless a deck sets start_row0 (cell 0 of the measured column) or
* start_rows (its other 15 cells) to a level of Q. So by default the cells on
* the driven bitline (BLB for data 1, BL for data 0) hold their high node
* where the dip reaches them. The sense amplifiers'
* output latches start cleared, the bitlines precharged, the plates high and
* the select gates off.
.ic v(xcolumn.bl)={vdd} v(xcolumn.blb)={vdd} v(xcolumn.xwrite_driver_plate)={vdd}
.ic v(xcolumn.xwrite_driver_d_rb)={vdd*data} v(xcolumn.xwrite_driver_sel_n)={vdd} v(xcolumn.xwrite_driver_selb_n)={vdd}
.ic v(xcolumn.xsense_amp_sl)={vdd} v(xcolumn.xsense_amp_slb)={vdd} v(xcolumn.xsense_amp_wph_b)={vdd}
.ic v(xcolumn.xsense_amp_q_sa_n)={vdd}
.ic v(xcolumn.sa_out)=0 v(xcolumn.sa_outb)={vdd}
.param start_row0={1-data} start_rows={1-data}
.ic v(xcolumn.q0)={vdd*start_row0} v(xcolumn.qb0)={vdd*(1-start_row0)}
.ic v(xcolumn.q1)={vdd*start_rows} v(xcolumn.qb1)={vdd*(1-start_rows)}
.ic v(xcolumn.q2)={vdd*start_rows} v(xcolumn.qb2)={vdd*(1-start_rows)}
.ic v(xcolumn.q3)={vdd*start_rows} v(xcolumn.qb3)={vdd*(1-start_rows)}
.ic v(xcolumn.q4)={vdd*start_rows} v(xcolumn.qb4)={vdd*(1-start_rows)}
.ic v(xcolumn.q5)={vdd*start_rows} v(xcolumn.qb5)={vdd*(1-start_rows)}
.ic v(xcolumn.q6)={vdd*start_rows} v(xcolumn.qb6)={vdd*(1-start_rows)}
.ic v(xcolumn.q7)={vdd*start_rows} v(xcolumn.qb7)={vdd*(1-start_rows)}
.ic v(xcolumn.q8)={vdd*start_rows} v(xcolumn.qb8)={vdd*(1-start_rows)}
.ic v(xcolumn.q9)={vdd*start_rows} v(xcolumn.qb9)={vdd*(1-start_rows)}
.ic v(xcolumn.q10)={vdd*start_rows} v(xcolumn.qb10)={vdd*(1-start_rows)}
.ic v(xcolumn.q11)={vdd*start_rows} v(xcolumn.qb11)={vdd*(1-start_rows)}
.ic v(xcolumn.q12)={vdd*start_rows} v(xcolumn.qb12)={vdd*(1-start_rows)}
.ic v(xcolumn.q13)={vdd*start_rows} v(xcolumn.qb13)={vdd*(1-start_rows)}
.ic v(xcolumn.q14)={vdd*start_rows} v(xcolumn.qb14)={vdd*(1-start_rows)}
.ic v(xcolumn.q15)={vdd*start_rows} v(xcolumn.qb15)={vdd*(1-start_rows)}
.ic v(xload1.q)={vdd*(1-data)} v(xload1.qb)={vdd*data}
.ic v(xload2.q)={vdd*(1-data)} v(xload2.qb)={vdd*data}
.ic v(xload3.q)={vdd*(1-data)} v(xload3.qb)={vdd*data}
.ic v(xload4.q)={vdd*(1-data)} v(xload4.qb)={vdd*data}
.ic v(xload5.q)={vdd*(1-data)} v(xload5.qb)={vdd*data}
.ic v(xload6.q)={vdd*(1-data)} v(xload6.qb)={vdd*data}
.ic v(xload7.q)={vdd*(1-data)} v(xload7.qb)={vdd*data}
.ic v(xload8.q)={vdd*(1-data)} v(xload8.qb)={vdd*data}
.ic v(xload9.q)={vdd*(1-data)} v(xload9.qb)={vdd*data}
.ic v(xload10.q)={vdd*(1-data)} v(xload10.qb)={vdd*data}
.ic v(xload11.q)={vdd*(1-data)} v(xload11.qb)={vdd*data}
.ic v(xload12.q)={vdd*(1-data)} v(xload12.qb)={vdd*data}
.ic v(xload13.q)={vdd*(1-data)} v(xload13.qb)={vdd*data}
.ic v(xload14.q)={vdd*(1-data)} v(xload14.qb)={vdd*data}
.ic v(xload15.q)={vdd*(1-data)} v(xload15.qb)={vdd*data}
.ic v(xload1.xwrite_driver.sel_n)={vdd} v(xload1.xwrite_driver.selb_n)={vdd} v(xload1.wph_b)={vdd}
.ic v(xload2.xwrite_driver.sel_n)={vdd} v(xload2.xwrite_driver.selb_n)={vdd} v(xload2.wph_b)={vdd}
.ic v(xload3.xwrite_driver.sel_n)={vdd} v(xload3.xwrite_driver.selb_n)={vdd} v(xload3.wph_b)={vdd}
.ic v(xload4.xwrite_driver.sel_n)={vdd} v(xload4.xwrite_driver.selb_n)={vdd} v(xload4.wph_b)={vdd}
.ic v(xload5.xwrite_driver.sel_n)={vdd} v(xload5.xwrite_driver.selb_n)={vdd} v(xload5.wph_b)={vdd}
.ic v(xload6.xwrite_driver.sel_n)={vdd} v(xload6.xwrite_driver.selb_n)={vdd} v(xload6.wph_b)={vdd}
.ic v(xload7.xwrite_driver.sel_n)={vdd} v(xload7.xwrite_driver.selb_n)={vdd} v(xload7.wph_b)={vdd}
.ic v(xload8.xwrite_driver.sel_n)={vdd} v(xload8.xwrite_driver.selb_n)={vdd} v(xload8.wph_b)={vdd}
.ic v(xload9.xwrite_driver.sel_n)={vdd} v(xload9.xwrite_driver.selb_n)={vdd} v(xload9.wph_b)={vdd}
.ic v(xload10.xwrite_driver.sel_n)={vdd} v(xload10.xwrite_driver.selb_n)={vdd} v(xload10.wph_b)={vdd}
.ic v(xload11.xwrite_driver.sel_n)={vdd} v(xload11.xwrite_driver.selb_n)={vdd} v(xload11.wph_b)={vdd}
.ic v(xload12.xwrite_driver.sel_n)={vdd} v(xload12.xwrite_driver.selb_n)={vdd} v(xload12.wph_b)={vdd}
.ic v(xload13.xwrite_driver.sel_n)={vdd} v(xload13.xwrite_driver.selb_n)={vdd} v(xload13.wph_b)={vdd}
.ic v(xload14.xwrite_driver.sel_n)={vdd} v(xload14.xwrite_driver.selb_n)={vdd} v(xload14.wph_b)={vdd}
.ic v(xload15.xwrite_driver.sel_n)={vdd} v(xload15.xwrite_driver.selb_n)={vdd} v(xload15.wph_b)={vdd}
