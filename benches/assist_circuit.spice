* Tran-NBL write circuit shared by the assist and write benches
.option klu
.include ../spice/column.spice
.include ../build/netlist/bitcell.spice
.include ../build/netlist/precharge.spice
.include ../build/netlist/write_driver.spice

* One cell, precharge and write driver of each other column on WL0. The rest
* of its bitline (15 cells, wire, sense input) is lumped to 25 fF, so that its
* bitline matches the 27.6 fF that the full column shows over a full swing.
.subckt load_column WL PCH_B D_R WEN BOOST_B VDDP VDD VSS
xcell BL BLB WL VDD VSS Q QB bitcell
xprecharge BL BLB PCH_B VDDP precharge
xwrite_driver BL BLB D_R WEN BOOST_B VDDP VSS write_driver
cbitline_bl BL VSS 25f
cbitline_blb BLB VSS 25f
.ends load_column

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
vperiphery vddp_source 0 {vdd}
rperiphery vddp_source VDDP 1

* Write of D_R = data into row 0. WLEN is high for t_pulse from 1.55 ns at 50%.
.param r_source=500 t_edge=100p data=1 t_pulse=1.5n
vpch_b pch_b_source 0 pwl(0 0 1n 0 {1n+t_edge} {vdd} 3.4n {vdd} {3.4n+t_edge} 0)
rpch_b pch_b_source PCH_B {r_source}
vwen wen_source 0 pwl(0 0 1.1n 0 {1.1n+t_edge} {vdd} 3.3n {vdd} {3.3n+t_edge} 0)
rwen wen_source WEN {r_source}
vwlen wlen_source 0 pwl(0 0 1.5n 0 {1.5n+t_edge} {vdd} {1.5n+t_pulse} {vdd} {1.5n+t_pulse+t_edge} 0)
rwlen wlen_source WLEN {r_source}
vdata data_source 0 {vdd*data}
rdata data_source D_R {r_source}
vsae sae_source 0 0
rsae sae_source SAE {r_source}
vsleep sleep_source 0 0
rsleep sleep_source SLEEP {r_source}
vpa_selected pa_selected_source 0 {vdd}
rpa_selected pa_selected_source PA0 {r_source}
vpb_selected pb_selected_source 0 {vdd}
rpb_selected pb_selected_source PB0 {r_source}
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

* BOOST_B comes from the deck: the boost delay, or a level that holds the
* Cboost plate high for a write without assist
* the measured column and 15 load columns, so BOOST_B drives 16 write drivers
xcolumn WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B D_R WEN BOOST_B SAE SLEEP Q_SA VDDP VDD 0 column
xload1 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload2 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload3 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload4 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload5 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload6 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload7 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload8 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload9 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload10 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload11 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload12 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload13 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload14 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column
xload15 WL0 PCH_B D_R WEN BOOST_B VDDP VDD 0 load_column

* wire estimates, as in the macro
cwire_wl0 WL0 0 12f
cwire_wlen WLEN 0 14f
cwire_pch_b PCH_B 0 16f
cwire_wen WEN 0 16f
cwire_boost_b BOOST_B 0 16f

* Every cell on WL0 and in the measured column starts with the complement of
* the data. So the cells on the driven bitline (BLB for data 1, BL for data 0)
* hold their high node where the dip reaches them. The sense amplifier's
* output latch starts cleared, because a DC solution can leave it at its
* metastable point.
.ic v(xcolumn.sa_out)=0 v(xcolumn.sa_outb)={vdd}
.ic v(xcolumn.q0)={vdd*(1-data)} v(xcolumn.qb0)={vdd*data}
.ic v(xcolumn.q1)={vdd*(1-data)} v(xcolumn.qb1)={vdd*data}
.ic v(xcolumn.q2)={vdd*(1-data)} v(xcolumn.qb2)={vdd*data}
.ic v(xcolumn.q3)={vdd*(1-data)} v(xcolumn.qb3)={vdd*data}
.ic v(xcolumn.q4)={vdd*(1-data)} v(xcolumn.qb4)={vdd*data}
.ic v(xcolumn.q5)={vdd*(1-data)} v(xcolumn.qb5)={vdd*data}
.ic v(xcolumn.q6)={vdd*(1-data)} v(xcolumn.qb6)={vdd*data}
.ic v(xcolumn.q7)={vdd*(1-data)} v(xcolumn.qb7)={vdd*data}
.ic v(xcolumn.q8)={vdd*(1-data)} v(xcolumn.qb8)={vdd*data}
.ic v(xcolumn.q9)={vdd*(1-data)} v(xcolumn.qb9)={vdd*data}
.ic v(xcolumn.q10)={vdd*(1-data)} v(xcolumn.qb10)={vdd*data}
.ic v(xcolumn.q11)={vdd*(1-data)} v(xcolumn.qb11)={vdd*data}
.ic v(xcolumn.q12)={vdd*(1-data)} v(xcolumn.qb12)={vdd*data}
.ic v(xcolumn.q13)={vdd*(1-data)} v(xcolumn.qb13)={vdd*data}
.ic v(xcolumn.q14)={vdd*(1-data)} v(xcolumn.qb14)={vdd*data}
.ic v(xcolumn.q15)={vdd*(1-data)} v(xcolumn.qb15)={vdd*data}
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
