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
``benches/write_no_assist.sp`` holds it high. The second deck has no boost
delay, so its figures do not depend on the boost timing. Each run writes
data 1 into cell 0 of the column from Q = 0, then data 0 from Q = 1, and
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

We ran both benches again at 1.5 V with 0.15 and 0.1 ns and at 1.62 V with
0.1 ns, with the netlists of the boost delay as built and the same command
line, and got the same counts. The slowest flips at 1.5 V and 0.15 ns were
1.875 ns with the boost and 1.885 ns without it, among the samples that
wrote.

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
trips. The next section shows what happened when we moved it there.

Earlier boost
-------------

We tried several shorter boost delays, each in a copy of the project, and
kept none of them. The timing below comes from one run without mismatch at
fs_cold and 1.62 V on the schematic column (the leaves of
``benches/margin/assist_margin.toml``). It used a copy of the write bench's
deck, not kept, that saves WL0, BOOST_B, BLB, the cell nodes and the PLATE and
VNEG of the measured column's write driver, and the times are those of the
write of data 1. WL0 rises at 1.70 to 1.71 ns in every case. The dip is that
of the assist bench on the extracted column (``signoff sim
signoff/bogsel.toml assist --corner fs_cold``), which the ``nbl_dip`` row
judges against 80 to 250 mV.

===================================  =============  ===========  ========  ==============
Boost delay                          BOOST_B falls  PLATE falls  Q rises   Dip, extracted
===================================  =============  ===========  ========  ==============
As built, two L=0.5 inverters        2.11 ns        2.24 ns      1.83 ns   124.1 mV
Two L=0.15 inverters, then as built  1.87 ns        2.00 ns      1.83 ns   109.9 mV
NAND2 and the two output inverters   1.77 ns        1.91 ns      1.84 ns   53.2 mV
One NAND2 (6 um PMOS, 16 um NMOS)    1.64 ns        1.76 ns      1.82 ns   21.5 mV
===================================  =============  ===========  ========  ==============

Smaller single NAND2s (4/6 and 4/10 um) let BOOST_B fall 10 to 30 ps later
than the 6/16 one, with less effect on Q. Only the 6/16 NAND2 brings the
plate down before the cell trips, and only it changes the write on the
schematic. We ran the margin cases with it on the schematic column, 40
samples at fs_cold, with the command line of ``make assist-margin``
(``signoff sim -j 2 benches/margin/assist_margin.toml assisted --corner
fs_cold --samples 40 --at vdd=V --at t_pulse=P``). The other two columns are
from the Results table.

=======  ==========  ====================  ====================  ====================
Supply   WLEN pulse  One NAND2             As built              Without boost
=======  ==========  ====================  ====================  ====================
1.62 V   0.15 ns     40 of 40, 1.815 ns    40 of 40, 1.845 ns    40 of 40, 1.835 ns
1.62 V   0.1 ns      0 of 40               0 of 40               0 of 40
1.5 V    0.15 ns     12 of 40              3 of 40               4 of 40
1.5 V    0.1 ns      0 of 40               0 of 40               0 of 40
=======  ==========  ====================  ====================  ====================

On the schematic the early boost does help a little. The slowest flip at
1.62 V is 20 ps ahead of the plain driver, and at 1.5 V with 0.15 ns it
writes 12 samples in 40 against 4. The shortest pulse that writes every
sample is still 0.15 ns at 1.62 V and 0.2 ns at 1.5 V.

On the extracted column it fails the dip row, with 28.5, 23.1, 21.3, 21.5 and
92.7 mV at tt, ss, ff, fs_cold and sf_hot (``signoff sim signoff/bogsel.toml
assist --corner tt,ss,ff,fs_cold,sf_hot -j 2``), and the write gets slower.
In the timing run above, repeated on the extracted column (the configuration
``signoff/bogsel.toml``), Q rose at 1.89 ns with the single NAND2 and at
1.87 ns as built.

The cause is the order inside the write driver. BOOST_B turns the footer off
directly, but the plate falls only after the two local inverters, 0.12 ns
later on the schematic and 0.22 ns later on the extracted column (BOOST_B at
1.64 ns, PLATE at 1.86 ns, against 2.11 and 2.35 ns as built). With BOOST_B ahead of the trip, that gap falls
while the cell still fights the driver. VNEG and the driven bitline float,
and the cell's pull-up, through its access device, charges them to about
0.1 V above ground before the plate moves. The kick then only brings the
bitline back near ground. As built, the footer stays on until the cell has
flipped, so the bitline is held at ground through the trip and the kick
lands on a quiet node.

So the boost delay stays as built. The timing in the boost delay alone
cannot put the plate ahead of the trip and keep the footer on through it. An
earlier boost only pays once the plate follows the footer within a few tens
of picoseconds on the drawn column, which is a change to the write driver
and its layout. Until then the assisted-write rows pass because the plain
driver is strong enough at fs_cold, and this page is the record that the
assist adds no write margin there.
