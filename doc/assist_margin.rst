Write margin of the Tran-NBL assist
===================================

In a write the driver pulls the bitline on the side of the new 0 to VNEG,
which the footer holds at ground. WEN rises at T3 of the timing chain, three
pairs before the write word line (T6), so the driven bitline is at ground
well before the boost. BOOST_B comes from the chain, a small NAND3 of T6_W,
WRITE and T7_B and two inverters, and falls with the write word line's NAND
gate. In each write driver BOOST_B turns the footer off directly and pulls
the Cboost plate down through two inverters (0.42/1.5 um, then 1/2 um), so
the plate falls as the word line rises, 59 ps or more after the footer is
off. The kick (Cboost a 2.1 um square) holds the driven bitline below ground
while the selected cell flips and pours its high node into it. The footer
stays off until BOOST_B rises with the end of the word line.

The drivers before this one took BOOST_B from a boost delay cell on WLEN and
WEN, with WEN from T4 one pair before the word line; in the macro the boost
then fired on a bitline still at 1.4 to 1.7 V (Design notes, Boost before
the bitline is down in the macro). The steps from there to this driver, each
with the figures that decided it, are in the Design notes (Footer off long
before the kick, Kick spent before a fast trip).

Timing on the extracted column
------------------------------

The assist bench (``benches/assist.sp``) times one write of data 1 and one
of data 0 as the macro does, from GCLK through the registers and the chain
into sixteen columns, on the extracted column. Figures of the clean-clone CI
run of @@COMMIT@@, each the worse of the two writes:

=========  ===========  ============  ==================  =====  ==================
Corner     WEN leads    WL0 pulse     Peak dip, BLB / BL  Rise   Depth at the trip
           WL0 by
=========  ===========  ============  ==================  =====  ==================
tt         0.891 ns     1.337 ns      184.7 / 178.2 mV    0 mV   169.4 mV
ss         1.416 ns     1.499 ns      196.1 / 192.3 mV    0 mV   143.0 mV
ff         0.675 ns     1.055 ns      159.2 / 156.9 mV    0 mV   60.9 mV
fs_cold    1.143 ns     1.496 ns      177.7 / 172.1 mV    0 mV   123.5 mV
sf_hot     0.764 ns     1.203 ns      182.8 / 175.0 mV    0 mV   159.7 mV
=========  ===========  ============  ==================  =====  ==================

The WL0 pulse is the chain's own where it is shorter than 1.5 ns (tt, ff,
sf_hot) and cut through PA0 where it is longer. The depth at the trip is the
driven bitline's level below ground where the selected cell's nodes cross;
the bitline stays below -80 mV for 72 ps (ff) to 343 ps (ss).

The rows nbl_dip (80 to 250 mV), nbl_trip (at least 0 mV below ground) and
nbl_rise (at most 5 mV) judge the dip, the depth at the trip and the rise.

How the margin is measured
--------------------------

The margin runs use the circuit of the write bench (``benches/assist_circuit.spice``)
on the schematic column of ``benches/margin/assist_margin.toml``: the full
column, 15 load columns on WL0 (a cell, precharge and write driver each, and
the sense amplifier's WEN inverter with the foot it drives, with the rest of
the bitline lumped so that each matches the drawn column's 27.6 fF), the row
drivers and the wire estimates. The write is timed as in the macro. GCLK,
from a source through 500 ohm with a 100 ps edge, clocks the write register,
the measured column's data register and one four-drive data register for
the load columns, and starts the timing chain, whose PCH_B, WLEN, SAE, WEN
and BOOST_B each drive 16 columns. PA0 falls so that WL0 is high for t_pulse
after its rise, unless WLEN has ended the pulse first. ``benches/write.sp``
takes the columns' BOOST_B from the chain and ``benches/write_no_assist.sp``
holds it high through the bench's 500 ohm source, so the footer stays on and
the plate stays high. There the chain's BOOST_B drives what BOOST_B drives in
16 write drivers (the footer's gate, the plate's two inverters and Cboost),
placed last in the deck, so both decks hold the same devices in the same
order up to them and time the write alike. On the earlier form of these
decks, with one data register a column and whole drivers as dummies, a seed
was checked to draw the same mismatch in both: after an operating point of
each deck at fs_cold and 1.05 V, ngspice's ``show m : delvto`` gave the same
threshold shift for every one of the 1940 MOSFETs that both decks held, in
sample 1. The leaner decks keep the same order rule; that check was not
rerun on them. Each run writes data 1 into cell 0 from Q = 0, then data 0
from Q = 1, and ``scripts/write_cells.tcl`` reports whether both writes took
and when the cell's nodes crossed. A sample counts as written when both
writes took. The flip time is that of the slowest sample, from the start of
the run (GCLK rises at 0.2 ns), and ``scripts/write_timing.tcl`` prints WEN's
lead over WL0 and the pulse given.

The load columns were trimmed to the parts that switch in a write because
ngspice's set-up of the kit's devices grows faster than their number: on
the assist bench at ss and ff the trimmed circuit gave dips within 1.1 mV,
depths at the trip within 2.5 mV and WEN's lead within 1 ps of the full one,
and two write samples at ss wrote at 1.62 and 1.5 V in both, at 12 CPU
seconds a write run against about 140.

``make assist-margin`` runs 40 fixed-seed samples of both benches at
fs_cold for each supply and pulse, each case about 470 CPU seconds, with the
command line
``signoff sim -j 2 benches/margin/assist_margin.toml BENCH --corner fs_cold
--samples 40 --at vdd=V --at t_pulse=P``.

Vmin
----

The plain driver as built before this change, at a 1.5 ns pulse, set where
the new row stands: 40 of 40 at 1.2 V (slowest flip 2.698 ns), 35 at 1.1 V
(3.305 ns), 22 at 1.05 V (3.551 ns) and 2 at 1.0 V (3.587 ns). So 1.05 V is
the supply where it writes about half of its samples, and the assist_gain
row runs there.

With the new write driver, 1.5 ns pulse:

=======  ====================  ====================
Supply   With boost            Without boost
=======  ====================  ====================
1.2 V    40 of 40, 2.371 ns    40 of 40, 2.691 ns
1.15 V   37 of 40, 3.260 ns    38 of 40, 3.377 ns
1.1 V    34 of 40, 3.022 ns    35 of 40, 3.292 ns
=======  ====================  ====================

The flip times are those of the slowest sample that wrote. So the lowest
supply at which every sample writes, in 50 mV steps, is 1.2 V with and
without the boost, and the boost lowers the Vmin by nothing. It does make
the slowest write 0.32 ns faster at 1.2 V. We did not run 1.05 and 1.0 V
with the new driver.

The same write is faster, and that shows in the shortest word-line pulse.
At 1.62 V and fs_cold, 40 samples, with the new driver and the row-line wire
estimates of the core at the bitcell pitch:

==========  ====================  ====================
WLEN pulse  With boost            Without boost
==========  ====================  ====================
0.2 ns      not run               40 of 40
0.175 ns    not run               40 of 40
0.15 ns     40 of 40, 1.839 ns    20 of 40, 1.881 ns
0.135 ns    11 of 40              not run
0.12 ns     0 of 40               0 of 40
0.1 ns      0 of 40               0 of 40
==========  ====================  ====================

So the shortest pulse that writes every sample is 0.15 ns with the boost and
0.175 ns without it, about 25 ps or 14% shorter. These runs were started
with the command line of ``make assist-margin`` from a checkout of this
design, two samples at a time. The as-built record of 0.15 ns for both cases
was taken before the word-line wire estimate grew from 8 to 12 fF, so it is
not comparable.

The assist_gain bench (``signoff sim signoff/bogsel.toml assist_gain
--corner fs_cold --samples 8 --at vdd=1.05 -j 2``, extracted column) writes
each seed with the boost and then with the plain driver. The figures below
were taken when both halves ran in one deck on ideal WEN and WLEN sources.
The bench now runs the two write decks on the run's seed
(``scripts/assist_gain.tcl``). The
boost wrote 4 of 8 samples and the plain driver 3. In the three samples that
both wrote, the boost flipped the cell 66 to 241 ps sooner. The row requires
8 of 8, so it fails and is listed as pending.

The boost therefore shortens the write but does not lower the write Vmin at
fs_cold. The cause is the kick's charge. It is about 7 fC at 1.62 V, and the
selected cell's pull-up draws it off in 0.1 to 0.2 ns. In a run without
mismatch at 1.05 V on the extracted column (the timing run above) the cell
trips 1.24 ns after WL0, long after the kick is spent. The footer is off by
then, so VNEG and the driven bitline have floated to 70 mV above ground at
the trip, where the plain driver holds them near ground. This costs the
boost the samples it had gained early in the pulse.

Over-stress
-----------

The figures come from the waveforms of the assist bench run above, write of
data 1, on the extracted column. At sf_hot (1.98 V) the driven bitline
reaches 208 mV below ground, so the driver (SEL to VNEG) and the precharge
(PCH_B to the bitline) see up to 2.19 V. The bitline is below -100 mV for
65 ps and below ground for 420 ps of the word-line pulse. The peak now comes
while WL0 is still rising, so the selected access device sees at most
2.03 V (WL0 to the bitline), above 1.98 V for 370 ps and never more than
50 mV above it. At ff the figures are 2.12 V across the driver and the
precharge, below ground for 65 ps, and 2.00 V across the access device for
40 ps. With the as-built timing the stress was 2.20 V for about 1 ns a
write. There is still no lifetime basis for either.

Attempts to buy margin
----------------------

Two changes to the write driver were tried after the runs above. Neither
is kept, so the driver described at the top of this page is still the
one built. The margin counts come from ``build/margin2/case.sh``, which
runs the command line of ``make assist-margin`` (fs_cold, 40 seeds,
1.5 ns pulse, schematic column) against a copy of the margin
configuration that points at the trial netlist. The timing figures come
from a probe deck like the one of the timing run above.

Footer gate on BOOST_B
   The footer's own inverter was removed and MNFOOT took its gate from
   BOOST_B, so the footer is off two local gates before the plate falls
   and on again two gates before it rises. On the extracted column without
   mismatch the footer's gate passed 0.5 V 11 ps (ff) to 46 ps (fs_cold)
   before the plate had fallen 5%, and came on 170 ps (ff) to 260 ps
   (fs_cold) before the plate rose. The peak dip in the same probe was 140 mV at ff and
   150 mV at fs_cold, with the bitline below ground at the trip. So this
   fixes the order at both edges. The margin got worse, with the boost
   29 of 40 at 1.1 V and 37 of 40 at 1.15 V, because the footer is now
   off for longer while the bitline is still being pulled down at low
   supply.

Second footer back on after the kick
   On top of the BOOST_B footer, a second footer NMOS (MNFOOT2) was added.
   Its gate is a NOR2 of BOOST_B and PLATE_N taken through three minimum
   inverters (0.42/0.15 um), so it comes back on once the kick is spent
   and is off whenever BOOST_B is high. On the schematic at fs_cold its
   gate passed 0.5 V 0.15 ns after the plate fell at 1.62 V and 0.58 ns
   after at 1.1 V. This is the first change that buys margin:

   =======  ====================  ====================
   Supply   With boost            Without boost
   =======  ====================  ====================
   1.15 V   40 of 40, 3.191 ns    38 of 40
   1.1 V    37 of 40, 3.445 ns    35 of 40
   =======  ====================  ====================

   So the boost would lower the Vmin from 1.2 V to 1.15 V. On the
   extracted column (``signoff sim signoff/bogsel.toml assist --corner
   tt,ss,ff,fs_cold,sf_hot -j 2``) the extra devices and the taller
   layout cost most of the dip, with a peak of 49 mV at ff, 90 mV at
   fs_cold and 101 to 145 mV elsewhere. The bitline also rose 5.4 to
   21.7 mV above ground before the trip at tt, ss, ff and sf_hot. With
   the NOR's pull-up at 0.42 um and MNFOOT2 at 1 um the ff dip was 69 mV
   and the rise 13 mV, still outside the nbl_dip and nbl_rise rows. The
   delay is too short at ff, where LATE shunts the kick before it peaks.
   A longer delay at the fast corners, and Cboost re-centred for the
   added load on VNEG, were not tried.

The unassisted counts above were run on the trial netlist. With BOOST_B
held high the added devices are off, and the counts match those of the
driver as built (35 of 40 at 1.1 V and 38 of 40 at 1.15 V). A later kick
or a split kick was not tried, nor were the Vmin and shortest-pulse runs
of a kept design.
