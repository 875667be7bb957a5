* Bogsel column alone: assisted write of a 1 into row 15, then reads of rows 15 and 0
.include ../build/netlist/column_lvs.spice
.csparam vhalf={vdd/2}

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
vperiphery vddp_source 0 {vdd}
rperiphery vddp_source VDDP 1

* Write row 15 from 1.5 ns to 3.0 ns, read row 15 at 5.2 ns and row 0 at 9.2 ns,
* with SAE 0.25 ns after each read word line.
* BOOST_B falls 0.6 ns into the write. WPH is high from before WEN until
* the precharge is back, as the timing chain holds it.
.param r_source=500 t_edge=100p
vpch_b pch_b_source 0 pwl(0 0 1n 0 {1n+t_edge} {vdd} 3.4n {vdd} {3.4n+t_edge} 0
+ 5n 0 {5n+t_edge} {vdd} 7.2n {vdd} {7.2n+t_edge} 0
+ 9n 0 {9n+t_edge} {vdd} 11.2n {vdd} {11.2n+t_edge} 0)
rpch_b pch_b_source PCH_B {r_source}
vwen wen_source 0 pwl(0 0 1.1n 0 {1.1n+t_edge} {vdd} 3.3n {vdd} {3.3n+t_edge} 0)
rwen wen_source WEN {r_source}
vdata data_source 0 {vdd}
rdata data_source D_R {r_source}
vboost boost_source 0 pwl(0 {vdd} 2.1n {vdd} {2.1n+t_edge} 0 3n 0 {3n+t_edge} {vdd})
rboost boost_source BOOST_B {r_source}
vwl15 wl15_source 0 pwl(0 0 1.5n 0 {1.5n+t_edge} {vdd} 3n {vdd} {3n+t_edge} 0
+ 5.2n 0 {5.2n+t_edge} {vdd} 5.7n {vdd} {5.7n+t_edge} 0)
rwl15 wl15_source WL15 {r_source}
vwl0 wl0_source 0 pwl(0 0 9.2n 0 {9.2n+t_edge} {vdd} 9.7n {vdd} {9.7n+t_edge} 0)
rwl0 wl0_source WL0 {r_source}
vwl_idle wl_idle_source 0 0
rwl_idle wl_idle_source WL_IDLE {r_source}
vsae sae_source 0 pwl(0 0 5.45n 0 {5.45n+t_edge} {vdd} 7n {vdd} {7n+t_edge} 0
+ 9.45n 0 {9.45n+t_edge} {vdd} 11n {vdd} {11n+t_edge} 0)
rsae sae_source SAE {r_source}
vwph wph_source 0 pwl(0 0 1.05n 0 {1.05n+t_edge} {vdd} 3.6n {vdd} {3.6n+t_edge} 0)
rwph wph_source WPH {r_source}
vsleep sleep_source 0 0
rsleep sleep_source SLEEP {r_source}

xcolumn WL0 WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE
+ WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL15
+ PCH_B D_R WEN BOOST_B SAE WPH SLEEP Q_SA VDDP VDD 0 column

* Q_SA drives the macro's isolation gate
xload_q Q_SA 0 0 0 VDD VDD iso_q sky130_fd_sc_hd__lpflow_inputiso0p_1

* Every cell starts at Q = 0 and the output latch cleared.
.ic v(xcolumn.sa_out)=0 v(xcolumn.sa_outb)={vdd}
.ic v(xcolumn.q0)=0 v(xcolumn.qb0)={vdd}
.ic v(xcolumn.q1)=0 v(xcolumn.qb1)={vdd}
.ic v(xcolumn.q2)=0 v(xcolumn.qb2)={vdd}
.ic v(xcolumn.q3)=0 v(xcolumn.qb3)={vdd}
.ic v(xcolumn.q4)=0 v(xcolumn.qb4)={vdd}
.ic v(xcolumn.q5)=0 v(xcolumn.qb5)={vdd}
.ic v(xcolumn.q6)=0 v(xcolumn.qb6)={vdd}
.ic v(xcolumn.q7)=0 v(xcolumn.qb7)={vdd}
.ic v(xcolumn.q8)=0 v(xcolumn.qb8)={vdd}
.ic v(xcolumn.q9)=0 v(xcolumn.qb9)={vdd}
.ic v(xcolumn.q10)=0 v(xcolumn.qb10)={vdd}
.ic v(xcolumn.q11)=0 v(xcolumn.qb11)={vdd}
.ic v(xcolumn.q12)=0 v(xcolumn.qb12)={vdd}
.ic v(xcolumn.q13)=0 v(xcolumn.qb13)={vdd}
.ic v(xcolumn.q14)=0 v(xcolumn.qb14)={vdd}
.ic v(xcolumn.q15)=0 v(xcolumn.qb15)={vdd}

.control
set num_threads=1
save v(xcolumn.BL) v(xcolumn.BLB) v(xcolumn.Q15) v(xcolumn.Q0) v(SAE) v(Q_SA)
tran 5p 12n

* BLB is the driven side for D_R = 1
meas tran blb_lowest min v(xcolumn.BLB) from=2n to=3.3n
let nbl_dip_mv = -1000 * blb_lowest
echo "nbl_dip_mv = $&nbl_dip_mv"

* split at sense enable in the read of row 15
meas tran t_sae when v(SAE)=$&vhalf rise=1 from=5n
meas tran bl_at_sae find v(xcolumn.BL) at=t_sae
meas tran blb_at_sae find v(xcolumn.BLB) at=t_sae
let split_mv = 1000 * (bl_at_sae - blb_at_sae)
echo "split_mv = $&split_mv"

* a written 1 in row 15, read back as 1; row 0 kept its 0 and reads as 0
meas tran q15_written find v(xcolumn.Q15) at=4.5n
meas tran read_row15 find v(Q_SA) at=8.5n
meas tran read_row0 find v(Q_SA) at=12n
let bit_errors = 0
if q15_written < $&vhalf
  let bit_errors = bit_errors + 1
end
if read_row15 < $&vhalf
  let bit_errors = bit_errors + 1
end
if read_row0 > $&vhalf
  let bit_errors = bit_errors + 1
end
echo "bit_errors = $&bit_errors"
.endc
.end
