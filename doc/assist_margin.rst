Write margin of the Tran-NBL assist
===================================

In a write the driver pulls the bitline on the side of the new 0 to VNEG,
which the footer holds at ground. The boost delay then takes BOOST_B low, about
0.4 ns after the word line at fs_cold. That turns the footer off and pulls the
Cboost plate low, so VNEG and the driven bitline are kicked 80 to 250 mV below
ground for the rest of the word-line pulse. The deeper bitline gives the
access device more drive against the cell's pull-up, which is what should let
a weak cell write at a low supply or with a short pulse.

This page compares writes with and without that boost. Without it, BOOST_B is
held at VDD through the bench's 500 ohm source. The footer then stays on and
the plate stays high, so the driver is a plain NMOS pull-down to ground.

How it is measured
------------------

Both cases use the circuit of the write bench (``benches/assist_circuit.spice``):
the full column, 15 load columns on WL0, the row drivers and the wire
estimates. ``benches/write.sp`` takes BOOST_B from the boost delay and
``benches/write_no_assist.sp`` holds it high. Each run writes data 1 into
cell 0 of the column from Q = 0, then data 0 from Q = 1, and
``scripts/write_cells.tcl`` reports whether both writes took and when the
cell's nodes crossed. The WLEN pulse at the row drivers' input is the parameter
``t_pulse`` (1.5 ns in the CI benches).

``make assist-margin`` runs the 40 fixed-seed mismatch samples of both cases at
fs_cold (slow NMOS, fast PMOS, -40 C, low MIM) for each supply and pulse, and
``scripts/write_margin.tcl`` sums up each set of samples. The recorded runs
used 1.62 V and 1.5 V and WLEN pulses of 1.5, 0.2, 0.15 and 0.1 ns, 16 cases
of 40 samples, each about 470 CPU seconds. The make target ran the first
three cases and the rest were started by hand with the same ``signoff sim``
command line, two at a time.

Results
-------

A sample counts as written when both its writes took. The flip time is when
the selected cell's nodes cross in the slowest sample, counted from the start
of the run (WLEN crosses half the supply at 1.55 ns). It is given only where
every sample wrote.

=======  ==========  ====================  ====================
Supply   WLEN pulse  With boost            Without boost
=======  ==========  ====================  ====================
1.62 V   1.5 ns      40 of 40, 1.845 ns    40 of 40, 1.835 ns
1.62 V   0.2 ns      40 of 40, 1.835 ns    40 of 40, 1.835 ns
1.62 V   0.15 ns     40 of 40, 1.845 ns    40 of 40, 1.835 ns
1.62 V   0.1 ns      0 of 40               0 of 40
1.5 V    1.5 ns      40 of 40, 1.905 ns    40 of 40, 1.895 ns
1.5 V    0.2 ns      40 of 40, 1.895 ns    40 of 40, 1.895 ns
1.5 V    0.15 ns     3 of 40               4 of 40
1.5 V    0.1 ns      0 of 40               0 of 40
=======  ==========  ====================  ====================

The shortest WLEN pulse that writes every sample is 0.15 ns at 1.62 V and
0.2 ns at 1.5 V, with and without the boost. The flip times agree to one
10 ps time step, and the boost is that step later where they differ. At
1.5 V and 0.15 ns the run without the boost wrote one sample more. So, as
timed now, the assist buys no write margin at fs_cold.

Where the boost arrives
-----------------------

We looked at one run without mismatch at fs_cold, with BLB, BOOST_B, WL0 and
the cell nodes saved (a copy of the write bench's deck, not kept):

=======  ==========  ====================  ==============  ====================
Supply   WL0 rises   QB falls, Q rises     BOOST_B falls   Boost after Q rises
=======  ==========  ====================  ==============  ====================
1.62 V   1.70 ns     1.79 ns, 1.83 ns      2.11 ns         0.27 ns
1.5 V    1.72 ns     1.83 ns, 1.89 ns      2.23 ns         0.35 ns
=======  ==========  ====================  ==============  ====================

Every crossing is taken at half the supply.

So the cell has flipped about 0.15 ns after the word line rises, and the boost
comes about 0.3 ns later. The dip then only deepens a write that is already done,
which is why the flip time and the shortest pulse are the same with and
without it. A lower supply does not help the comparison either. In single runs
without mismatch (``signoff sim`` with ``--samples 0`` and ``--at vdd``) the
cell wrote down to 1.05 V and failed at 1.0 V in both cases, and at 1.2 V and
1.05 V BOOST_B did not fall at all before WLEN ended.

For the assist to buy margin, BOOST_B would have to fall before the cell
trips, which is a change of the boost delay (``cells/boost_delay.sch``) and
of the timing around it, not of the benches. Until then the assisted-write
rows pass because the plain driver is strong enough at fs_cold, and this page
is the record that the assist adds no write margin there.
