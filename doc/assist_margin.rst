Write margin of the Tran-NBL assist
===================================

In a write the driver pulls the bitline on the side of the new 0 to VNEG,
which the footer holds at ground. WEN rises at T3 of the timing chain, three
pairs before the write word line (T6), so the driven bitline is at ground
well before the boost. BOOST_B comes from the chain, a small NAND3 of T6_W,
WRITE and T7_B and two inverters, and falls with the write word line's NAND
gate. In each write driver BOOST_B turns the footer off directly and pulls
the Cboost plate down through two inverters (0.42/1.5 um, then 1/2 um), so
the plate falls as the word line rises, 55 ps or more after the footer is
off. The kick (Cboost a 2.0 um square) holds the driven bitline below ground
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
run of 54c40d2, each the worse of the two writes:

=========  ===========  ============  ==================  =====  ==================
Corner     WEN ahead    WL0 pulse     Peak dip, BLB / BL  Rise   Depth at the trip
           WL0 by
=========  ===========  ============  ==================  =====  ==================
tt         0.893 ns     1.323 ns      196.8 / 191.5 mV    0 mV   165.6 mV
ss         1.417 ns     1.499 ns      175.5 / 172.7 mV    0 mV   148.0 mV
ff         0.675 ns     1.049 ns      177.4 / 171.7 mV    0 mV   62.4 mV
fs_cold    1.150 ns     1.485 ns      183.3 / 178.5 mV    0 mV   108.5 mV
sf_hot     0.764 ns     1.192 ns      186.5 / 181.0 mV    0 mV   180.7 mV
=========  ===========  ============  ==================  =====  ==================

The WL0 pulse is the chain's own where it is shorter than 1.5 ns (tt, ff,
sf_hot, and the write of data 1 at fs_cold) and cut through PA0 where it is
longer. The pattern bench gives the macro's own write pulse at fs_cold as
1.542 ns (``write_pulse``), and the assist bench, with its trimmed load
columns, 1.485 ns; the difference was not looked into. The depth at the trip is the
driven bitline's level below ground where the selected cell's nodes cross;
the bitline stays below -80 mV for 76 ps (ff) to 325 ps (ss).

The rows nbl_dip (80 to 250 mV), nbl_trip (at least 0 mV below ground) and
nbl_rise (at most 5 mV) judge the dip, the depth at the trip and the rise.

How the margin is measured
--------------------------

The margin runs use the circuit of the write bench (``benches/assist_circuit.spice``)
on the schematic column of ``benches/margin/assist_margin.toml``: the full
column, 15 load columns on WL0 (a cell, precharge and write driver each, and
the sense amplifier's WPH inverter with the foot it drives, with the rest of
the bitline lumped so that each matches the drawn column's 27.6 fF), the row
drivers and the wire estimates. The write is timed as in the macro. GCLK,
from a source through 500 ohm with a 100 ps edge, clocks the write registers
(WE_R and WEB_R), the TOGGLE register, the measured column's data register
and one four-drive data register for the load columns, and starts the
timing chain, whose PCH_B, WLEN, SAE, WPH, WEN and BOOST_B each drive 16
columns. In the macro the data registers take a clock gate of their own,
which passes the same edge of a write. PA0 falls so that WL0 is high for t_pulse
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
the run (GCLK rises at 0.2 ns), and ``scripts/write_timing.tcl`` prints how
far WEN rises ahead of WL0 and the pulse given.

The load columns were trimmed to the parts that switch in a write because
ngspice's set-up of the kit's devices grows faster than their number: on
the assist bench at ss and ff the trimmed circuit gave dips within 1.1 mV,
depths at the trip within 2.5 mV and WEN's head start within 1 ps of the full one,
and two write samples at ss wrote at 1.62 and 1.5 V in both, at 12 CPU
seconds a write run against about 140.

``make assist-margin`` runs 40 fixed-seed samples of both benches at
fs_cold for each supply and pulse, each case about 470 CPU seconds, with the
command line
``signoff sim -j 2 benches/margin/assist_margin.toml BENCH --corner fs_cold
--samples 40 --at vdd=V --at t_pulse=P``.

Vmin
----

At fs_cold with a 1.5 ns word-line pulse, 40 seeds, on the extracted column
(the command line of ``make assist-margin``, one case at a time, on commit
1504537, with the circuit of that commit: the chain's T1 one pair after its
start latch, the sense amplifiers' inverters cut at their foot only and a
2.1 um Cboost, with the controller's cells from the kit's plain netlists;
not run again on the present circuit):

=======  ==========================  ==========================
Supply   With boost                  Without boost
=======  ==========================  ==========================
1.2 V    40 of 40, 9.653 ns          40 of 40, 9.853 ns
1.15 V   40 of 40, 13.286 ns         39 of 40, 13.716 ns
1.1 V    40 of 40, 20.052 ns         37 of 40, 20.324 ns
=======  ==========================  ==========================

The flip times are those of the slowest sample that wrote, from the start of
the run (GCLK rises at 0.2 ns); the chain runs slowly at these supplies. The drivers before this one wrote every sample down to 1.2 V only,
with and without the boost (37 and 38 of 40 at 1.15 V, 34 and 35 at 1.1 V),
because the kick was spent before a weak cell tripped and the footer then
left the bitline floating.

So with the boost every sample writes down to 1.1 V at least, where the
plain driver on the same seeds misses 3 of 40 (1 of 40 at 1.15 V), and the
boost writes 0.2 to 0.4 ns sooner. 1.05 V is covered by the assist_gain row
below; lower supplies were not run.

The sweep of shorter word-line pulses at 1.62 V could not be run on the
chain's timing. The bench cuts WL0 by dropping PA0 a row driver's turn-off
delay ahead of the pulse's end, and for a pulse shorter than that delay PA0
falls before WL0 has risen: at 0.15 ns the first runs ended with WL0 never
rising, so those cases were stopped and give no figure. The shortest pulse
that writes every sample is therefore not measured for this driver; the
drivers before it wrote every sample with 0.15 ns (boost) and 0.175 ns
(plain) on the benches' ideal timing.

The assist_gain row (``signoff/bogsel.toml``, fs_cold, 1.05 V, 8 seeds,
extracted column) writes each seed with the boost and with the plain driver
on the same seed. In the clean-clone CI run of 8a15692 the boost wrote 8
of 8 samples and the plain driver 5 of 8 (seeds 5, 7 and 8 failed), and in
the five that both wrote the boost flipped the cell 0.37 to 0.45 ns sooner.

Over-stress
-----------

The figures come from the waveforms of the assist bench in the clean-clone
CI run of 8a15692 (extracted column, the writes of data 1 and 0; a
script not kept read them). At sf_hot (1.98 V) the driven bitline reaches
183 mV below ground, so the driver (SEL to VNEG) and the precharge (PCH_B to
the bitline) see up to 2.16 V. The bitline is below -100 mV for about
0.44 ns and below ground for about 0.9 ns of each write. The selected access
device sees up to 2.12 V (WL0 to the bitline), above 1.98 V for about
0.45 ns. At ff the figures are 2.14 V across the driver and the precharge,
below -100 mV for about 0.3 ns, and 2.00 V across the access device for
20 ps. There is no lifetime basis for either.

Attempts to buy margin
----------------------

These two changes were tried on the driver before this one (footer
inverter, boost delay cell, WEN from T4). Neither was kept. The margin counts come from ``build/margin2/case.sh``, which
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
