* Bogsel model block: controller, header, timing chain and decoder with lumped columns
.include ../harness.spice
.include chain_stimulus.spice
.csparam t_stop=t_stop

* Bypass keeps the last evaluation of a device whose terminals have not moved,
* which saves about a fifth of the CPU time
.option bypass=1

.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

* Each column is its load on the periphery: the pin capacitances that the
* column block measures, passed in as c_wl, c_pch_b, c_sae, c_wph, c_wen and
* c_boost_b.
* Q_SA is held low, as a cleared sense amplifier leaves it.
.param c_wl=2f c_pch_b=5f c_sae=5f c_wph=5f c_wen=5f c_boost_b=5f
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B D_R WEN BOOST_B SAE WPH SLEEP Q_SA VDDP VDD VSS
cwl0 WL0 VSS {c_wl}
cwl1 WL1 VSS {c_wl}
cwl2 WL2 VSS {c_wl}
cwl3 WL3 VSS {c_wl}
cwl4 WL4 VSS {c_wl}
cwl5 WL5 VSS {c_wl}
cwl6 WL6 VSS {c_wl}
cwl7 WL7 VSS {c_wl}
cwl8 WL8 VSS {c_wl}
cwl9 WL9 VSS {c_wl}
cwl10 WL10 VSS {c_wl}
cwl11 WL11 VSS {c_wl}
cwl12 WL12 VSS {c_wl}
cwl13 WL13 VSS {c_wl}
cwl14 WL14 VSS {c_wl}
cwl15 WL15 VSS {c_wl}
cpch_b PCH_B VSS {c_pch_b}
csae SAE VSS {c_sae}
cwph WPH VSS {c_wph}
cwen WEN VSS {c_wen}
cboost_b BOOST_B VSS {c_boost_b}
cdata D_R VSS 1f
csleep SLEEP VSS 1f
rq_sa Q_SA VSS 10k
.ends column

.control
set num_threads=1
save v(CLK) v(xbogsel.GCLK) v(xbogsel.xcore.WL15) v(xbogsel.xcore.WL7) v(xbogsel.xcore.SAE)
tran 50p $&t_stop uic

* read of row 15, CLK rising at 55 ns
meas tran t_clk when v(CLK)=$&vhalf rise=1 from=54n
meas tran t_gclk when v(xbogsel.GCLK)=$&vhalf rise=1 from=54n
meas tran t_wl when v(xbogsel.xcore.WL15)=$&vhalf rise=1 from=54n
meas tran t_wl_off when v(xbogsel.xcore.WL15)=$&vhalf fall=1 from=54n
meas tran t_sae when v(xbogsel.xcore.SAE)=$&vhalf rise=1 from=54n
meas tran t_sae_off when v(xbogsel.xcore.SAE)=$&vhalf fall=1 from=54n
meas tran t_wl10 when v(xbogsel.xcore.WL15)=$&vlow rise=1 from=54n
meas tran t_wl90 when v(xbogsel.xcore.WL15)=$&vhigh rise=1 from=54n
meas tran t_sae10 when v(xbogsel.xcore.SAE)=$&vlow rise=1 from=54n
meas tran t_sae90 when v(xbogsel.xcore.SAE)=$&vhigh rise=1 from=54n
let t_gclk_ns = (t_gclk - t_clk) * 1e9
let t_wl_ns = (t_wl - t_gclk) * 1e9
let t_sae_ns = (t_sae - t_gclk) * 1e9
let t_wl_off_ns = (t_wl_off - t_gclk) * 1e9
let t_sae_off_ns = (t_sae_off - t_gclk) * 1e9
let wl_rise_ns = (t_wl90 - t_wl10) * 1e9
let sae_rise_ns = (t_sae90 - t_sae10) * 1e9
echo "t_gclk_ns = $&t_gclk_ns"
echo "t_wl_ns = $&t_wl_ns"
echo "t_sae_ns = $&t_sae_ns"
echo "t_wl_off_ns = $&t_wl_off_ns"
echo "t_sae_off_ns = $&t_sae_off_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "sae_rise_ns = $&sae_rise_ns"

* write of row 7, CLK rising at 65 ns
meas tran t_gclk_write when v(xbogsel.GCLK)=$&vhalf rise=1 from=64n
meas tran t_wl_write when v(xbogsel.xcore.WL7)=$&vhalf rise=1 from=64n
meas tran t_wl_write_off when v(xbogsel.xcore.WL7)=$&vhalf fall=1 from=64n
let t_wl_write_ns = (t_wl_write - t_gclk_write) * 1e9
let wl_write_ns = (t_wl_write_off - t_wl_write) * 1e9
let t_write_end_ns = (t_wl_write_off - t_gclk_write) * 1e9
echo "t_wl_write_ns = $&t_wl_write_ns"
echo "wl_write_ns = $&wl_write_ns"
echo "t_write_end_ns = $&t_write_end_ns"
.endc
.end
