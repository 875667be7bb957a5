* Bogsel power-down leakage with CLK held low, taken once VDDP has settled
.include harness.spice
.include leakage_stimulus.spice
.csparam t_stop=t_stop
.csparam t_window=10e-6

* long idle steps; see wake.sp
.option trtol=1

.control
set num_threads=1
save i(vsupply) v(xbogsel.VDDP)
tran 1n $&t_stop 0 100n

* VDDP must have settled: slope under 1 mV/us over the last 10 us
let t_begin = t_stop - t_window
meas tran vddp_begin find v(xbogsel.VDDP) at=$&t_begin
meas tran vddp_end find v(xbogsel.VDDP) at=$&t_stop
meas tran i_average avg i(vsupply) from=$&t_begin to=$&t_stop
let slope = abs(vddp_end - vddp_begin) * 1e3 / (t_window * 1e6)
let current = -i_average * 1e6
echo "vddp_slope_mv_per_us = $&slope"
echo "vddp_settled_v = $&vddp_end"
if slope < 1
  echo "i_pd_ua = $&current"
else
  echo "VDDP has not settled, so no leakage figure"
end
.endc
.end
