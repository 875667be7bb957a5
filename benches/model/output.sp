* Bogsel model block: Q_SA through the isolation cell to Q and its load
.param t_q_sa_edge=100p
.csparam vhalf={vdd/2}

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1

* Q_SA rises at 1 ns and falls at 4 ns, with the edge of the sense amplifier's
* output inverter (t_q_sa_edge, 0 to 100%, from the column block)
vq_sa Q_SA 0 pwl(0 0 1n 0 {1n+t_q_sa_edge} {vdd} 4n {vdd} {4n+t_q_sa_edge} 0)
vsleep SLEEP 0 0
cwire_q_sa Q_SA 0 3f
xiso Q_SA SLEEP 0 0 VDD VDD Q sky130_fd_sc_hd__lpflow_inputiso0p_1
xload Q 0 0 VDD VDD load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(Q_SA) v(Q)
* The step is held to 20 ps: with a free step, ngspice stopped one run at
* sf_hot with a time step too small at the very last point (7 ns).
tran 2p 7n 0 20p
meas tran t_in_rise when v(Q_SA)=$&vhalf rise=1
meas tran t_out_rise when v(Q)=$&vhalf rise=1
meas tran t_in_fall when v(Q_SA)=$&vhalf fall=1
meas tran t_out_fall when v(Q)=$&vhalf fall=1
let t_q_rise_ns = (t_out_rise - t_in_rise) * 1e9
let t_q_fall_ns = (t_out_fall - t_in_fall) * 1e9
echo "t_q_rise_ns = $&t_q_rise_ns"
echo "t_q_fall_ns = $&t_q_fall_ns"
.endc
.end
