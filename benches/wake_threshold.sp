* Bogsel rail-good detector: VDDP at which VDDP_OK rises and falls on a slow ramp
.include ../build/netlist/power_gate.spice
.csparam vhalf={vdd/2}
.csparam vdd_level={vdd}

* VDDP is forced over the header, which is on, from a supply with no
* resistance, so the header current does not move VDD.
vsupply VDD 0 {vdd}
vhdr_b HDR_B 0 0
vrail VDDP 0 pwl(0 0 20n 0 320n {vdd} 620n 0)
xpower_gate HDR_B VDDP VDDP_OK VDD 0 power_gate

.control
set num_threads=1
save v(VDDP) v(VDDP_OK)
tran 0.2n 640n
meas tran rail_rise find v(VDDP) when v(VDDP_OK)=$&vhalf rise=1
meas tran rail_fall find v(VDDP) when v(VDDP_OK)=$&vhalf fall=1
let trip_rise_pct = 100 * rail_rise / vdd_level
let trip_fall_pct = 100 * rail_fall / vdd_level
echo "trip_rise_pct = $&trip_rise_pct"
echo "trip_fall_pct = $&trip_fall_pct"
.endc
.end
