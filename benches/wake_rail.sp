* Bogsel header and rail-good detector on the core, wake-up from a collapsed VDDP
.option klu
.include ../build/netlist/column_lvs.spice
.include ../spice/bogsel.spice
.csparam vhalf={vdd/2}
.csparam vdd_level={vdd}

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1

* The core is idle and asleep, VDDP and the periphery at 0 V after a long
* power-down. HDR_B falls at 1 ns.
vhdr_b HDR_B 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsleep SLEEP 0 {vdd}
vlow LOW 0 0
xpower_gate HDR_B VDDP VDDP_OK VDD 0 power_gate
xcore LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW SLEEP
+ Q_SA0 Q_SA1 Q_SA2 Q_SA3 Q_SA4 Q_SA5 Q_SA6 Q_SA7 Q_SA8 Q_SA9 Q_SA10 Q_SA11 Q_SA12 Q_SA13 Q_SA14 Q_SA15
+ VDDP VDD 0 bogsel_core

.ic v(VDD)={vdd} v(VDDP)=0 v(VDDP_OK)=0 v(xpower_gate.HDR)=0 v(xpower_gate.HEADER_GATE)={vdd}
+ v(xpower_gate.SENSE)={vdd}

.control
set num_threads=1
save v(HDR_B) v(VDDP) v(VDDP_OK) v(VDD) i(vsupply)
tran 10p 8n 0 20p uic

* t_R from HDR_B falling to VDDP_OK rising, VDDP then, and the inrush
meas tran t_on when v(HDR_B)=$&vhalf fall=1
meas tran t_ok when v(VDDP_OK)=$&vhalf rise=1
meas tran vddp_at_ok find v(VDDP) at=t_ok
meas tran vdd_min min v(VDD) from=1n to=8n
meas tran i_peak min i(vsupply) from=1n to=8n
let t_r_ns = (t_ok - t_on) * 1e9
let vddp_ok_pct = 100 * vddp_at_ok / vdd_level
let droop_mv = 1000 * (vdd_level - vdd_min)
let inrush_ma = -1000 * i_peak
echo "t_r_ns = $&t_r_ns"
echo "vddp_ok_pct = $&vddp_ok_pct"
echo "droop_mv = $&droop_mv"
echo "inrush_ma = $&inrush_ma"
.endc
.end
