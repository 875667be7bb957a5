* Bogsel model block: header and rail-good detector on the core, VDDP decay and wake
.option klu
.include ../../build/netlist/column_lvs.spice
.include ../../spice/bogsel.spice
.csparam vhalf={vdd/2}
.csparam vdd_level={vdd}

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1

* The core is idle and asleep. VDDP starts at ground, the header turns on at
* 20 ns, and off again at 80 ns for 1 us.
vhdr_b HDR_B 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 80n 0 80.1n {vdd})
vsleep SLEEP 0 {vdd}
vlow LOW 0 0
xpower_gate HDR_B VDDP VDDP_OK VDD 0 power_gate
xcore LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW SLEEP
+ Q_SA0 Q_SA1 Q_SA2 Q_SA3 Q_SA4 Q_SA5 Q_SA6 Q_SA7 Q_SA8 Q_SA9 Q_SA10 Q_SA11 Q_SA12 Q_SA13 Q_SA14 Q_SA15
+ VDDP VDD 0 bogsel_core

.ic v(VDDP)=0

.control
set num_threads=1
save v(HDR_B) v(VDDP) v(VDDP_OK) v(xpower_gate.sense)
* uic with the cells unset: they settle on VDD before the header turns on
tran 50p 1080n 0 2n uic

* wake: rise from the level that the core leaves on VDDP, to 10 and 90% of
* the way to the supply, detector trip and VDDP_OK
meas tran t_on when v(HDR_B)=$&vhalf fall=1
meas tran vddp_on_start find v(VDDP) at=t_on
meas tran t_sense when v(xpower_gate.sense)=$&vhalf fall=1 from=20n
meas tran t_ok when v(VDDP_OK)=$&vhalf rise=1 from=20n
let v10 = vddp_on_start + 0.1 * (vdd_level - vddp_on_start)
let v90 = vddp_on_start + 0.9 * (vdd_level - vddp_on_start)
meas tran t_rise10 when v(VDDP)=$&v10 rise=1 from=20n
meas tran t_rise90 when v(VDDP)=$&v90 rise=1 from=20n
let t_ok_ns = (t_ok - t_on) * 1e9
let t_detect_ns = (t_ok - t_sense) * 1e9
let t_rise_10_90_ns = (t_rise90 - t_rise10) * 1e9
echo "t_ok_ns = $&t_ok_ns"
echo "t_detect_ns = $&t_detect_ns"
echo "vddp_on_start_v = $&vddp_on_start"
echo "t_rise_10_90_ns = $&t_rise_10_90_ns"

* decay, from 10 ns after the header turns off to its end
meas tran vddp_off_start find v(VDDP) at=90n
meas tran vddp_off_end find v(VDDP) at=1080n
echo "vddp_off_start_v = $&vddp_off_start"
echo "vddp_off_end_v = $&vddp_off_end"
.endc
.end
