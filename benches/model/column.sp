* Bogsel model block: extracted column from WL and SAE to Q_SA, and its pin loads
.option klu
.include ../../build/netlist/column_lvs.spice
.csparam vhalf={vdd/2}

* Read timing from the chain block (t_wl_edge, t_gap, t_wl_hold, t_sae_width,
* t_sae_edge: WL rise time, WL to SAE, SAE to WL falling, SAE width, SAE rise
* time). The first run uses these typical values, to measure the pin loads.
.param t_wl_edge=150p t_gap=250p t_wl_hold=350p t_sae_width=800p t_sae_edge=60p t_edge=100p
.param t_read1=9n t_read2=15n
.param t_sae1={t_read1+t_wl_edge/2+t_gap-t_sae_edge/2}
.param t_sae2={t_read2+t_wl_edge/2+t_gap-t_sae_edge/2}
.param t_off1={t_sae1+t_sae_edge/2+t_wl_hold}
.param t_off2={t_sae2+t_sae_edge/2+t_wl_hold}
.csparam t_read1=t_read1
.csparam t_read2=t_read2
.csparam t_off1=t_off1
.csparam t_sae1_start=t_sae1
.csparam t_sae1_end={t_sae1+t_sae_width}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam vsupply={vdd}

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
vperiphery vddp_source 0 {vdd}
rperiphery vddp_source VDDP 1

* Pins driven straight from sources, so that each source's charge is its pin's.
* Write of a 1 into row 15 from 3 ns, then reads of row 15 (Q_SA rising) and
* row 0 (Q_SA falling).
vpch_b PCH_B 0 pwl(0 0 1n 0 {1n+t_edge} {vdd} 6n {vdd} {6n+t_edge} 0
+ 8n 0 {8n+t_edge} {vdd} 12n {vdd} {12n+t_edge} 0 14n 0 {14n+t_edge} {vdd} 18n {vdd} {18n+t_edge} 0)
vwen WEN 0 pwl(0 0 2n 0 {2n+t_edge} {vdd} 5.5n {vdd} {5.5n+t_edge} 0)
vdata D_R 0 {vdd}
vboost_b BOOST_B 0 pwl(0 {vdd} 3.6n {vdd} {3.6n+t_edge} 0 5.5n 0 {5.5n+t_edge} {vdd})
vwl15 WL15 0 pwl(0 0 3n 0 {3n+t_edge} {vdd} 4.8n {vdd} {4.8n+t_edge} 0
+ {t_read1} 0 {t_read1+t_wl_edge} {vdd} {t_off1} {vdd} {t_off1+t_wl_edge} 0)
vwl0 WL0 0 pwl(0 0 {t_read2} 0 {t_read2+t_wl_edge} {vdd} {t_off2} {vdd} {t_off2+t_wl_edge} 0)
vwl_idle WL_IDLE 0 0
vsae SAE 0 pwl(0 0 {t_sae1} 0 {t_sae1+t_sae_edge} {vdd} {t_sae1+t_sae_width} {vdd} {t_sae1+t_sae_width+t_sae_edge} 0
+ {t_sae2} 0 {t_sae2+t_sae_edge} {vdd} {t_sae2+t_sae_width} {vdd} {t_sae2+t_sae_width+t_sae_edge} 0)
* WPH is high through the write until the precharge is back
vwph WPH 0 pwl(0 0 1.9n 0 {1.9n+t_edge} {vdd} 6.2n {vdd} {6.2n+t_edge} 0)
vsleep SLEEP 0 0

xcolumn WL0 WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE
+ WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL15
+ PCH_B D_R WEN BOOST_B SAE WPH SLEEP Q_SA VDDP VDD 0 column

* Q_SA drives the isolation gate of the controller and its wire
xiso Q_SA 0 0 0 VDD VDD iso_q sky130_fd_sc_hd__lpflow_inputiso0p_1
cwire_q_sa Q_SA 0 3f

* Every cell starts at Q = 0, the output latch cleared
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
save v(WL15) v(WL0) v(SAE) v(Q_SA) v(xcolumn.bl) v(xcolumn.blb) v(xcolumn.q15)
save i(vpch_b) i(vwen) i(vboost_b) i(vwl15) i(vsae) i(vwph)
tran 5p 20n

* pin loads, charge of one edge over the swing
meas tran q_pch_b integ i(vpch_b) from=1n to=2n
meas tran q_wen integ i(vwen) from=2n to=3n
meas tran q_boost_b integ i(vboost_b) from=3.6n to=4.6n
meas tran q_wl integ i(vwl15) from=$&t_read1 to=$&t_off1
meas tran q_sae integ i(vsae) from=$&t_sae1_start to=$&t_sae1_end
meas tran q_wph integ i(vwph) from=1.9n to=2.9n
let c_pch_b_ff = abs(q_pch_b) / $&vsupply * 1e15
let c_wen_ff = abs(q_wen) / $&vsupply * 1e15
let c_boost_b_ff = abs(q_boost_b) / $&vsupply * 1e15
let c_wl_ff = abs(q_wl) / $&vsupply * 1e15
let c_sae_ff = abs(q_sae) / $&vsupply * 1e15
let c_wph_ff = abs(q_wph) / $&vsupply * 1e15
echo "c_pch_b_ff = $&c_pch_b_ff"
echo "c_wen_ff = $&c_wen_ff"
echo "c_boost_b_ff = $&c_boost_b_ff"
echo "c_wl_ff = $&c_wl_ff"
echo "c_sae_ff = $&c_sae_ff"
echo "c_wph_ff = $&c_wph_ff"

* write: word line to the cell's trip
meas tran t_wl_write when v(WL15)=$&vhalf rise=1
meas tran t_trip when v(xcolumn.q15)=$&vhalf rise=1
let t_flip_ns = (t_trip - t_wl_write) * 1e9
echo "t_flip_ns = $&t_flip_ns"

* read of row 15: split at SAE and SAE to Q_SA rising
meas tran t_wl1 when v(WL15)=$&vhalf rise=1 from=$&t_read1
meas tran t_sae1 when v(SAE)=$&vhalf rise=1
meas tran bl_at_sae find v(xcolumn.bl) at=t_sae1
meas tran blb_at_sae find v(xcolumn.blb) at=t_sae1
meas tran t_q_sa1 when v(Q_SA)=$&vhalf rise=1 from=$&t_read1
let wl_to_sae_ns = (t_sae1 - t_wl1) * 1e9
let split_mv = 1000 * abs(bl_at_sae - blb_at_sae)
let t_q_sa_rise_ns = (t_q_sa1 - t_sae1) * 1e9
echo "wl_to_sae_ns = $&wl_to_sae_ns"
echo "split_mv = $&split_mv"
echo "t_q_sa_rise_ns = $&t_q_sa_rise_ns"
meas tran t_q_sa_low when v(Q_SA)=$&vlow rise=1 from=$&t_read1
meas tran t_q_sa_high when v(Q_SA)=$&vhigh rise=1 from=$&t_read1
let q_sa_rise_ns = (t_q_sa_high - t_q_sa_low) * 1e9
echo "q_sa_rise_ns = $&q_sa_rise_ns"

* read of row 0: SAE to Q_SA falling
meas tran t_sae2 when v(SAE)=$&vhalf rise=2
meas tran t_q_sa2 when v(Q_SA)=$&vhalf fall=1 from=$&t_read2
let t_q_sa_fall_ns = (t_q_sa2 - t_sae2) * 1e9
echo "t_q_sa_fall_ns = $&t_q_sa_fall_ns"
meas tran t_q_sa_high2 when v(Q_SA)=$&vhigh fall=1 from=$&t_read2
meas tran t_q_sa_low2 when v(Q_SA)=$&vlow fall=1 from=$&t_read2
let q_sa_fall_ns = (t_q_sa_low2 - t_q_sa_high2) * 1e9
echo "q_sa_fall_ns = $&q_sa_fall_ns"
.endc
.end
