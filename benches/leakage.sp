* Bogsel power-down leakage with CLK held low, taken once VDDP has settled
.include harness.spice
.include leakage_stimulus.spice
.csparam t_stop=t_stop

* long idle steps; see wake.sp
.option trtol=1

.control
set num_threads=1
save i(vsupply) v(xbogsel.VDDP)
tran 1n $&t_stop 0 100n

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata supply.txt i(vsupply) v(xbogsel.VDDP)
.endc
.end
