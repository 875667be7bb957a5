* Bogsel power-down leakage after 1 ms with CLK held low, for slowly settling corners
.include harness.spice
.include leakage_long_stimulus.spice
.csparam t_stop=t_stop

* Steps of up to 1 us while VDDP decays. A tight truncation-error tolerance
* keeps the decay smooth enough for the slope that decides when it has settled.
.option trtol=1

.control
set num_threads=1
save i(vsupply) v(xbogsel.VDDP)
* uic: start from the presets, not a DC solution. The solve with every cell held
* costs about 30 s of CPU a run; latches that are not preset come up in the
* power-on reset.
tran 1n $&t_stop 0 1u uic

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata supply.txt i(vsupply) v(xbogsel.VDDP)
.endc
.end
