* Bogsel read static noise margin: one bitcell as two half-cells at read bias
.include ../build/netlist/bitcell.spice
vsupply VDD 0 {vdd}

* Bitlines and word line at the supply. One storage node of each instance is
* held by the sweep, so the instance's other half-cell can be read off. The
* right half-cell comes from xright and the left from xleft, each with its
* own mismatch draw. The sweep runs past both rails, so the curves cross at
* both stable points inside it.
xright VDD VDD VDD VDD 0 right_q right_qb bitcell
xleft VDD VDD VDD VDD 0 left_q left_qb bitcell
vsweep right_q 0 0
vtie left_qb right_q 0

.control
set num_threads=1
dc vsweep -0.2 2.2 2m
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata snm_right.txt v(right_qb)
wrdata snm_left.txt v(left_q)
.endc
.end
