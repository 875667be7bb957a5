Design notes
============

Each entry is a failure we met while building the first transistor version of
Bogsel, with its cause and the fix that went into the design. The figures come
from development runs of single blocks on the schematics, in decks that are
not kept in the repository, except where a bench is named.

Periphery
---------

Boost delay too long
   Four inverters of L=0.5 um put BOOST_B 0.76 ns after the word line at tt,
   most of a 1.5 ns write pulse. Two such inverters give 0.44 ns at tt and
   0.63 ns at ss, still after the driven bitline has reached ground.

Boost after the cell has flipped
   At fs_cold the selected cell flipped about 0.15 ns after WL0 rose, and
   BOOST_B fell 0.27 to 0.35 ns after that, so the dip only deepened writes
   that were already done and the assist bought no write margin. Taking
   BOOST_B from WLEN through a single NAND2 (6/16 um) put it 0.07 ns before
   WL0 and wrote 12 of 40 samples at 1.5 V with a 0.15 ns pulse on the
   schematic, against 3 as built. On the extracted column the footers then
   turned off 0.22 ns before the plates fell, while the cell was still
   pulling its bitline up. The bitline floated to 0.1 V above ground, the
   dip fell to 21.5 mV at fs_cold and the write got 25 ps slower. We kept the
   boost delay as built. An earlier boost needs a write driver whose plate
   follows its footer within a few tens of picoseconds, and the runs are in
   Write margin of the Tran-NBL assist, section Earlier boost.

Footer off after the plate had started to fall
   With the footer's inverter and the plate's inverter both fed from the
   local PLATE_N node and sized alike (1.5/1.5 um), the plate began to fall
   on the extracted column 36 ps before the footer's gate passed 0.5 V at
   fs_cold, so part of the kick went to ground (92 mV of dip). The footer's
   inverter is now 4/4 um against 1/2 um for the plate's, and the local
   input inverter is 4 um wide. The footer now turns off within about 20 ps
   after the plate's first movement and back on within 4 ps of its rise.

Driven bitline not at ground at 1.05 V
   At 1.05 V and fs_cold the write driver's select NAND (0.84 um in series)
   and its 0.84 um PMOS inverter took about 0.6 ns from WEN to SELB on the
   extracted column, against 0.13 ns on the schematic, where wire load and
   larger diffusions are absent. The footer then turned off with the bitline
   still at 0.47 V, and VNEG floated up to 0.2 V. The select devices are now
   3 um and the pull-downs 3 um, which brings the bitline to 50 mV by 2.15 ns,
   just after WL0 rises.

Kick used up by the cell before a slow trip
   Once the footer is off, the selected cell's pull-up charges VNEG and the
   bitline through the access device, about 50 uA at 1.62 V and fs_cold, so
   the kick lasts 0.1 to 0.2 ns. At 1.05 V the weak samples trip about 1.2 ns
   after WL0, and by then the bitline has floated 60 to 75 mV above ground.
   We tried a footer that comes back on after a delay (a 0.42 um inverter of
   L = 0.3 or 0.5 um and a NAND2 in each driver). The delay was 0.28 ns at
   1.62 V and over 1 ns at 1.05 V, so it did not help where it was needed,
   and it added six devices and 8 um of height. It was not kept.

Second footer shunts the kick at ff
   A second footer that comes back on through three minimum inverters and
   a NOR2 wrote 40 of 40 samples at 1.15 V with the boost on the schematic,
   but on the extracted column the peak dip fell to 49 mV at ff and the
   bitline rose 22 mV above ground before the trip. The delay is too short
   at the fast corner, so the footer returns before the kick has peaked.
   It was not kept (Write margin of the Tran-NBL assist, section Attempts
   to buy margin).

WEN glitch during a read at fs_cold
   The WEN tap fired before WE_R had settled after its register (about 1.0 ns
   clock-to-Q there), so WEN reached 0.21 V during a read. Moving the WEN and
   WLEN taps about 0.15 ns later at tt brought the glitch to 0.3 mV.

Stray access at wake-up
   The timing chain's NAND latch powered up set while VDDP ramped, at tt,
   sf_hot and fs_cold, and ran a full access with WLEN and WEN at full rail.
   Two small gate capacitors now hold the latch's ACTIVE node low and lift its
   partner with VDDP, so the latch powers up cleared. Word lines stay below
   40 mV during a 1 ns VDDP ramp.

Header turn-on of 13 ns
   A W=0.42 L=0.5 pull-down drove about 1 pF of header gate. A W=2 L=0.15
   pull-down gives a 1.1 ns slew, which keeps the inrush droop on VDD under
   30 mV with the 1 ohm supply.

Rail-good detector slow and low
   An L=6 NMOS discharged the sensing node slowly and the trip point sat at
   62 to 78% of VDD. An lvt PMOS of 3/0.35 against an NMOS of 0.42/4, with a
   wider hvt output stage, raises VDDP_OK 1.54 ns after HDR_B falls at ff,
   with the trip at 66 to 85% of VDD.

Detector current in power-down
   A keeper on the sensing node fought the lvt PMOS while VDDP decayed and
   drew up to 20 uA. With the keeper moved to the foot, beside the enable, and
   L=8, the detector draws nothing once VDDP_OK has fallen.

Standard PMOS leakage on VDD
   pfet_01v8 leaks about 57 nA/um at ff, 1.98 V and 85 C (W=1 um), so two
   always-off 1 um devices on VDD cost 115 nA in power-down. Every always-on
   PMOS that is off in power-down is now pfet_01v8_hvt.

Write after a read opened its row early
   The first short read tap gated T1 with READ three gates before WLEN, and
   T1 rose 1.26 ns after CLK at ss. WE_R, loaded by 16 um of gate on its
   dfxtp_1, crossed 50% only about 1.31 ns after CLK, and READ later still.
   In a write after a read the written row's word line rose for 0.36 ns before
   its own pulse, with the precharge already off, so one bitline of the
   written cell was partly discharged before WEN. WE_R now drives a single
   4/2 inverter (READ), a second inverter makes WRITE for the other gates,
   READ enters the gate before the WLEN driver, and T1 sits about 0.1 ns
   after READ. READ settles 1.29 ns after CLK at ss, against 1.52 ns with all
   the gates on WE_R, and no early word line is left at any corner.

Write word line short at fs_cold
   The extra gate in the write's WLEN path and the earlier taps left the write
   word line at 1.39 ns at fs_cold, under the 1.5 ns that the assisted write
   is proved with. A fourth 0.6 um pair before T7 gives 1.87 ns at fs_cold and
   2.29 ns at ss.

Slow sense-enable edge
   With the wider output latch on the drawn column, the read bench at ss
   gave 0.78 ns from SAE to Q_SA against 0.64 ns in the column alone with a
   sharp SAE. SAE took about 0.4 ns from 10 to 90% on 16 amplifiers and
   16 fF of row wire, because the 12/6 um SAE driver and its 3/3 um NAND3
   were sized for the first sense amplifier, and the tail and the stack foot
   follow SAE. A 24/12 um driver after a 4/6 um NAND3 brings the edge to
   about 0.17 ns and SAE to Q_SA to 0.69 ns at ss with the same amplifier.

Read word line long after SAE
   With the read word line ended from T2 in place of T3, it still fell
   0.48 ns after SAE at ss in the read bench, because its end passes five
   gates (MWRI, MWR, MWO, the row NAND3 and the row driver) and SAE two. The
   bitline on the cell's 0 side went down to 0.04 V. The end now comes from
   the middle node of the T2 pair through a 0.84/0.42 inverter, so the word
   line falls 0.06 to 0.10 ns after SAE and the bitline stays above 0.87 V.
   The extra load on that node put SAE 22 ps later at ss, and the access time
   went from 2.927 to 2.959 ns.

Write energy of the new driver
   With the boost before the trip, the average power at tt rose from 413.7 to
   595.8 uW, over the 500 uW row: per-column footer and plate drivers, and
   select devices that turned off through 0.42 um devices, so that the 3 um
   pull-downs still conducted when the precharge returned. The footer now
   sits on BOOST_B itself and the plate takes two small inverters, the
   select NANDs have 0.84 um pull-ups and 1 um series pull-downs into a
   1.5/1 um inverter, and the select lines are off before the precharge
   returns. BOOST_B, first a NAND3 of 14 um NMOS on T6_D, WRITE and T7_B,
   is now a 1/1.5 um NAND3 on T6_W and two inverters, the last with a 10 um
   NMOS: WRITE, T6 and T7_B, which switch in every access, carry about
   35 um less gate. Power bench at tt, extracted column, single ``signoff
   sim`` runs: 519.7 uW with the select devices resized and a four-inverter
   plate path, 507.3 uW with two plate inverters, 504.3 uW with 1 um select
   pull-downs and a 6/3 um WEN driver, 493.9 uW with the small BOOST_B
   NAND3 and 2/1 um drivers of T6_W and T7_B (commit 4f94e86). A 9 um
   stack in the old NAND3 gave 498.9 uW but turned the footers off so slowly
   at ff that the bitline floated 38 mV above ground at footer-off and the
   dip fell to 28 mV, and a slow WEN_B in the sense amplifier (0.42/4 um
   pull-up, so its SET and RESET foot stays off while SL and SLB recover
   after a write) saved 0.09 pJ a write for 3.1 um of column width on the
   schematic energy split; neither was kept.

Boost before the bitline is down in the macro
   In the macro WEN came from T4 and the write word line from T5, one pair
   later, so the boost fired on a driven bitline still at 1.4 to 1.7 V and
   the footer then left it floating: the pattern read 23 bits wrong at
   fs_cold. WEN now comes from T3, three pairs before the write word line
   (T6). In the pattern bench WEN rises ahead of the word line by 0.7 ns at ff to
   1.5 ns at ss, and the driven bitline is within 30 mV of ground when the
   footer turns off in every write of columns 0 and 15 at every corner
   (``footer_off_level``). WEN stays below 1.6% of the supply in every read,
   reads right after writes included (``wen_in_pattern_reads``,
   ``wen_in_reads``).

Footer off long before the kick
   With BOOST_B one NAND3 after T6_W and four inverters to the plate, the
   footer turned off 110 ps (ff) to 350 ps (ss) before the plate fell. The
   driven bitline then floated up about 70 mV at ff before the kick (on
   the extracted column, mostly charge that SLB, left near the PMOS threshold by the
   PMOS isolation, bleeds back into the bitline, 37 uA falling to 7 uA in
   a schematic probe of the isolation's current), and the kick, a
   1.45 um Cboost landing 35 ps before the word line's midpoint, was
   spent by the time the cell tripped: the bitline was 146 mV above ground
   at the trip at ff on the assist bench. BOOST_B now switches with the
   write word line's NAND, the plate follows two inverters later, the
   first with a weak pull-up, so the footer is off ahead of the plate's 5% fall by
   59 to 240 ps (pattern bench, every corner) and the plate falls on the
   word line's rise.

Kick spent before a fast trip
   At ff the flipping cell pours its high node into the floating bitline,
   about 150 uA for 60 ps through the access device. With two plate
   inverters and BOOST_B from a 14 um NAND3 on T6_D, Cboost squares of 1.7
   and 2.0 um left the bitline 29 mV above and 52 mV below ground at the
   trip at ff on the assist bench, and 2.2 um put the peak dip at 207 mV at
   ss. 2.1 um was kept, since the pattern's least dip at ff was 81.6 mV
   with it. With BOOST_B from the small NAND3 and a 10 um NMOS inverter its
   sharper edge deepens the kick: the assist bench keeps the bitline 63 mV
   (ff), 125 mV (fs_cold) and 142 mV (ss) below ground at the trip, and the
   pattern bench's peak dips are 135 to 217 mV over every corner (commit
   4f94e86).

Assist benches on ideal timing
   The assist, write and assist_gain benches drove PCH_B, WEN and WLEN from
   ideal sources, WEN 0.4 ns before WLEN, and took BOOST_B from a boost
   delay cell. They now run the timing chain from GCLK with the registers
   and sixteen columns of load, so nbl_dip, nbl_trip, nbl_rise,
   assisted_write and write_disturb are judged on the macro's own timing.
   On the first driver of this change they missed nbl_trip and nbl_rise at
   tt, ff, fs_cold and sf_hot (the notes above).

Charge through the pull-downs after the precharge
   The write driver's select lines must be off before PCH_B falls, or the
   3 um pull-downs fight the precharge (R2 of the review of the write
   timing: 57 to 74 fC a column). ``make select-charge`` runs four writes
   at 100 MHz on the schematic column (``benches/select_charge.sp``, whose
   data drive both bitlines of columns 0 and 15) and integrates both
   pull-downs' drain currents from PCH_B falling through half the supply to
   the end of each write's cycle (``scripts/select_charge.tcl``). The
   largest charge of a column over the four writes, one run a corner of the
   circuit of commit 4f94e86:

   =========  ==============
   Corner     Charge
   =========  ==============
   tt         2.3e-5 fC
   ss         6.0e-9 fC
   ff         2.5e-3 fC
   fs_cold    1.3e-8 fC
   sf_hot     1.9e-3 fC
   =========  ==============

   That is leakage only, against the 2 fC a column that the write path
   allows. The pattern bench's ``select_off`` row keeps SEL and SELB below
   100 mV when PCH_B falls in every write of columns 0 and 15 at every
   corner (2.7 to 6.6 mV in the runs of commit 4f94e86).

Other histories
   Besides the pattern, a probe deck (not kept) ran a write right after the
   wake-up, words of alternating columns (5555 and aaaa) into rows whose
   cells held the complement, a write and read of the same row back to back,
   an overwrite of that row with the complement, the first write after 50
   idle cycles (500 ns) and a read of every word, on the extracted column.
   At tt, ss and fs_cold on commit 4f94e86, and ff and sf_hot on the
   driver before its last BOOST_B change, every word read back right (0 bit
   errors), so no history was added to the pattern. The slowest read of
   that deck at ss, 3.026 ns, is slower than the pattern's (2.999 ns), a
   case of what ``read_worst`` on ``signoff/pending`` records.

Plate sag taken for the kick
   In the first pattern runs of the new driver the plate of column 15 sagged
   by more than 5% of the supply with VDDP at ff and sf_hot, about 300 ps
   before the footer turned off, as the sixteen select lines switched, and
   recovered. The write-path script took that sag for the kick and printed a
   footer head start of -314 and -346 ps. The kick is now the plate's fall through
   half the supply, and its 5% point the last fall through 5% of the supply
   before that, with a test of a sag that recovers and one of a plate that
   falls before the footer.

Set-up time of the write benches
   On the macro's timing a write run first took about 140 CPU seconds, of
   which about 72 s went into ngspice's set-up of the kit's devices before
   the first step, paid again after the ``reset`` between the writes of data
   1 and data 0. That set-up grows faster than the number of devices: an
   operating point of 200 bare ``nfet_01v8`` instances took 0.7 s, of 800
   14 s, of 16 blocks of 100 50 s, with and without mismatch. Trimming the
   load columns' sense amplifiers to their WEN inverter and foot, and the 15
   load columns' data registers to one four-drive register, brought the
   set-up to about 21 s and a write run to about 12 s. The 240 write runs of
   CI still take about 49
   CPU minutes, and CI as a whole about 186 (clean-clone run of 8a15692).

Load column with the sense amplifier
   Adding each load column's sense amplifier to the 25 fF lump gave about
   44 fF of bitline. With its isolation open the sense amplifier alone shows
   15.7 fF over a full swing, and a cell, precharge, write driver and sense
   amplifier 19.1 fF at tt, so the lump is now 8.5 fF for 27.6 fF in all.

Chain at 1.05 V
   At fs_cold and 1.05 V the clock gate, registers and chain put WEN about
   14 ns and WLEN about 37 ns after CLK, and hold WLEN for over 30 ns. The
   write steps' 30 ns limit then ended the run before WL0 rose. The limit is
   now 100 ns, and a run stops waiting for WLEN 2 ns after WL0 has fallen.

Read word line short at sf_hot
   With T1 a sharp edge from the trigger NOR, the read word line (T1 to the
   middle of the T2 pair) is shortest at sf_hot, where the word-line
   driver's PMOS is slow and the end path's NMOS fast. In the model's chain
   block there it peaked at 89% of VDDP, so its 10 to 90% rise, which the
   model replays as a ramp, could not be measured and model_access failed
   at sf_hot in the clean-clone CI run of d3920ef. A long PMOS in the end
   path (READ_END) kept the word line up 0.04 ns longer and reached 96%, but
   the power bench at tt rose from 497.5 to 502.9 uW; a 4 um driver PMOS
   alone reached 97% and gave 501.4 uW. The driver now has a 4 um PMOS and
   a 3 um NMOS: the word line reaches 95% at sf_hot, its width at half the
   supply stays 0.18 ns there, and the power bench gave 498.3 uW (single
   ``signoff sim`` runs). The cost is elsewhere: the read's split at SAE at
   ss grew from 406 to 490 mV, and the faster write word line deepened the
   pattern's deepest dip at sf_hot from 226.7 to 241.6 mV
   (``macro_dip_most``, at most 250 mV; clean-clone CI runs of d3920ef and
   54c40d2).

Model output deck stopped at its last point
   After that change the model's output block (Q_SA through the isolation
   cell to Q) stopped at sf_hot with a time step too small at 7 ns, its last
   point, although only the Q_SA edge it takes from the column block had
   moved, by a fraction of a picosecond. Its step is now held to 20 ps,
   which moved its Q delays by at most 1.1 ps.

Column
------

Column read wrong in one mismatch sample at fs_cold (open)
   With the short read, sample 8 of the column_read bench at fs_cold read two
   bits wrong (columns 5 and 14), while samples 1 to 7 and 9 read right. In
   that sample SAE crossed 50% about 80 ps earlier than without mismatch, with
   the word line at the same time, so SAE followed the word line by 0.05 ns
   instead of 0.125 ns. The split in column 5 was then only about 80 mV, and
   its latch went the wrong way. Without mismatch the same bench splits
   450 mV at SAE, close to the 427 mV of the whole-macro read bench. The
   timing chain is shared by all 16 columns, so its own mismatch (the short
   T1 to T2 pair and the SAE gates use near-minimum devices) moves SAE for
   every column at once. A longer SAE window (T6 of 0.6 um) gave the same two
   errors. The fix still to be made is an SAE delay whose devices are large
   enough that its mismatch is small against the 0.125 ns gap, or a larger
   nominal gap. Note also that with T6 of 0.15 um a sample takes about
   5 CPU minutes against about 1 minute with T6 of 0.6 um.

SAE load of the wider stacks
   Widening the SAE feet of the set and reset stacks from 0.84 to 2 um and
   the tail from 2 to 3 um added about 50 um of gate to SAE. In the read
   bench at ss SAE then rose 96 ps later, with 993 mV of split. The two
   stacks now share one foot, since only one of them conducts in a read,
   and the tail is back at 2 um.

Write isolation in series with the read isolation
   The first cure for the crowbar current of the set and reset inverters
   during writes was a WEN-gated PMOS (2 um) in series with each isolation
   device. In the column alone at ss the latch nodes then followed the
   bitlines so slowly that SL and SLB were 30 mV apart at SAE with 311 mV
   on the bitlines, and SAE to SET took 818 ps. Gating the inverters' PMOS
   from WEN instead added 84 ps to SET. The inverters' NMOS side is now cut
   by a foot that WEN turns off, which is off the read path, and the
   isolation devices are as before.

Systematic offset of the drawn amplifier
   The offset bench on the extracted column (offset_column) gave 17.5 to
   19.5 mV with nominal devices, only 0.5 mV inside its 20 mV row at tt. The
   tail device sat left of the latch pair, so the TAIL track and the bitline
   tracks ran over the SL half, and SL took 0.35 fF more from TAIL and
   0.35 fF more from the opposite bitline than SLB did. With MTAIL moved to
   the right end of the row the offset is 0.5 to 2.5 mV at every corner.

Sense-amplifier output latch at its midpoint
   An operating point can leave the static output latch balanced, which draws
   about 256 uA through the Q_SA buffer on VDD. The column benches preset the
   latch with ``.ic``. In the macro the first PD edges assert SLEEP, whose
   clear is one 0.42 um NMOS against the latch's pull-up on VDDP. At ss and
   85 C, with 2 um pull-ups, two latches kept a 1 through the power-on reset
   with VDDP up, so Q is not defined after a wake-up until the first read.

Dip near the top of the window
   A 1.2 um square Cboost gave 116 to 223 mV across the corners. A 1.15 um
   square centres the window, with 109 mV at fs_cold and 212 mV at sf_hot.

Whole kick in writes that flip nothing
   The dip rows were met on writes that flip the selected cell, whose high
   node gives the driven bitline 30 to 100 mV of charge as the word line
   rises. In a write of the word that the row already holds the cell's low
   node sits there instead, and with the other rows holding the same word
   nothing charges the bitline, so the whole kick shows. With the 2.0 um
   Cboost alone the rewrite bench dipped 285.9 mV at sf_hot and 291.0 mV at
   ss with 1.98 V and -40 C (single ``signoff sim`` runs of commit 9f8ce12).

   Most of the spread is the MIM's own corner. A 2.0 um square is 7.52 fF at
   the low corner and 11.24 fF at the high one, while the other 60 fF or so
   of the node that floats with the footer off does not follow it. A smaller
   Cboost traded the worst write that flips nothing (ss, 1.98 V, -40 C)
   against the bitline's depth at the flipping cell's trip at ff (assist
   bench): 1.85 um gave 264 mV and 17.9 mV, 1.80 um 256 and 3.7 mV, 1.75 um
   247 mV and 10.3 mV above ground, 1.70 um 238 mV and 24.1 mV above ground,
   and with 1.70 um one of the 8 samples of assist_gain did not write. A
   weaker plate pre-driver lands the kick on a higher word line, where the
   held cell's pull-down takes part of it, and moved that trade by about
   20 mV: MB1P of 0.42/0.18 um with a 1.80 um Cboost gave 240.7 and 6.9 mV,
   and 0.42/0.22 um let the cell at ff trip before the kick.

   A second MIM from VNEG to VSS (CVNEG) makes the dip a ratio of two MIMs,
   which the MIM corner moves together, and the larger floating node also
   slows the rise that the flipping cell gives the bitline. With Cboost kept
   at 2.0 um, a 2.6 um CVNEG gave 241.4 mV and 56.1 mV below ground at the
   trip at ff, 2.8 um gave 234.8 mV and 53.4 mV, and 3.2 um 221.4 mV and
   47.8 mV, each with 8 of 8 samples of assist_gain (single runs on the
   extracted column). With fast transistors and the high MIM at 1.98 V and
   -40 C, a pairing that no corner of the project makes, 2.8 um left
   249.9 mV and 3.2 um 233.7 mV, so 3.2 um was kept. The least dip of that
   kind of crossing, ss with the low MIM at 1.62 V and -40 C, is 94.4 mV in
   a write that flips. The two MIMs side by side need 1.2 um from the first
   one's bottom plate to the next island (capm.2b) and 1.34 um from its
   capm (capm.11), and the column is 3.1 um wider.

Power over random traffic
   The power bench first ran one fixed sequence, reads of rows 0 to 3 in
   order and writes of four words to rows 5 to 8, and gave 498.3 uW at tt.
   Random rows, data and contents cost more. With sixteen write-read pairs
   typed out by ``scripts/gen_traffic.tcl`` the same circuit took 508.0 uW
   on seed 1 and 508.2 uW on seed 2 (single ``signoff sim`` runs at tt).
   Most of the difference is in the sense amplifiers' output latches. A
   read that changes a bit flips that column's latch against its keeper,
   and with 2 um keepers and 3 um set and reset stacks the extracted column
   drew about 60 fC from VDDP in such a read, about 20 fC of it while the
   stack fought the keeper (the model's column block at tt, pins driven from
   ideal sources). Random data change eight bits a read, the fixed sequence
   fewer than six.

   A change of any NMOS width in the drawn sense amplifier reorders the
   extracted column's devices, so every mismatch sample draws anew (see
   assist_gain turns on the column's draws). The PMOS widths below kept the
   order. Power bench at tt on seed 1, single ``signoff sim`` runs:

   ==========================================================  ========
   Sizes (um)                                                  Power
   ==========================================================  ========
   as before                                                   508.0 uW
   keepers 1                                                   502.1 uW
   keepers 1, MWENP 1.26                                       500.2 uW
   keepers 1, stacks and SAE foot 2 (NMOS)                     498.7 uW
   the same and isolation 1                                    495.8 uW
   keepers 1, isolation 1, MWENP 1.26                          497.8 uW
   the same and stacks and SAE foot 2 (NMOS)                   493.7 uW
   kept set below, with WEN pull-ups 0.42                      491.4 uW
   kept set below, with set and reset pull-ups 1.26            496.9 uW
   kept set below                                              494.4 uW
   ==========================================================  ========

   Three of these were left out. With 2 um stacks and SAE foot, 0.84 um
   keepers and a 1.26 um MWENP, assist_gain wrote 7 of its 8 samples at
   fs_cold and 1.05 V on the reordered draws. Isolation devices of 1 um
   deepened the assist bench's dip by 9 mV at sf_hot and ff (195.7 and
   186.9 mV), where the pattern's deepest dip stood at 241.6 mV against
   250 mV. WEN pull-ups of 0.42 um in the select NANDs turned the select
   off late, so the pattern's select line at the precharge's return rose to
   79.6 mV at ss (7.4 mV before, limit 100 mV).

   The kept set is all PMOS in the column: keepers (MOP, MOPB) 0.84 um,
   set and reset inverter pull-ups (MSETP, MRSTP) 0.84 um, MWENP 1.26 um
   and MQ1P 0.84 um. In the timing chain the SAE inverter is 10/5 um and its
   NAND3 3/4.5 um. Seeds 2 and 3 gave 494.2 and 497.0 uW. With the set and
   reset pull-ups at 1.26 um seed 3 gave 499.7 uW, so they stay at 0.84 um,
   although they take the pattern's deepest dip at sf_hot from 241.9 to
   247.6 mV (at most 250 mV). That figure moves by a few millivolts with any
   change of the write's timing: 242.9 mV with the SAE driver as before.
   The cost is read time: the output latch now rises through a weaker
   keeper, and the read bench at ss gave 3.58 ns against 3.39 ns
   (clean-clone CI runs of ac8d876 and 54c40d2). The model's chain block
   at tt put the write word line at 2.258 ns after GCLK, 41 ps earlier
   than before; the smaller NAND3 also loads READ less.

Controller
----------

Ports reordered by the SystemVerilog reader
   ``read_slang`` sorted the module's ports, and the SPICE subcircuit takes its
   port order from the gate netlist, so it no longer matched the macro
   netlist. Synthesis reads the RTL with ``read_verilog -sv``, which keeps the
   declared order.

Input registers unknown after the power-down reset
   A_R, D_R and WE_R were loaded only on GCLK, so in Icarus they stayed
   unknown from power-on until the first access, and the reset test counted
   three unknown outputs. They now clear while ``awake`` (``~SLEEP |
   vddp_ok_s``) is low. A reset released by SLEEP itself would still hold
   them at the edge that ends a sleep, and in a copy of the controller made
   that way the first read of every wake went to word 0 (26 failed checks).

No write reached the model's array
   The core model wrote a row only when ``!$isunknown({row, data})``. In the
   logic bench Icarus 13 reported the concatenation as unknown although
   neither part had an unknown bit, so every write was dropped and every
   later read gave X (1262 failed checks). Testing the two parts apart,
   ``!($isunknown(row) || $isunknown(data))``, gives 0 failures.

Reads that raced the registers
   The whole-macro benches ran the controller's cells from the kit's plain
   netlists, which carry no junction areas and no wiring. Simulated as their
   layouts extract, the cells took 0.48 ns from CLK to GCLK and 0.56 ns from
   GCLK to A_R0 at tt, against 0.36 and 0.34 ns. T1 was then a fixed
   inverter pair after the chain's start latch, so WLEN rose 0.13 (tt) to
   0.32 ns (ss) before the predecoder had settled: the previous row's word
   line reached 1.5 to 1.6 V in a read at tt, ss and fs_cold, and after a
   write READ had not settled at T1, so no read word line opened. The
   pattern, once it read a row right after a write and read neighbouring
   rows in turn, read 67 bits wrong at tt and 149 at ss and fs_cold (single
   ``signoff sim`` runs). The registers' hvt PMOS slow down more at ss than
   the chain's devices, so a longer pair would not have tracked them. A
   trial that passed GCLK to the chain through a dlygate4sd1_1 and a buf_2
   read every word right at ss with an access time of 3.77 ns; it located
   the cause and was not kept. The chain now waits for the registers
   themselves: TOGGLE, a dfrtp_1 on GCLK like A_R, flips at every accepted
   edge and runs through a replica of one address bit's predecoder path,
   and T1 fires once that replica's output differs from its value latched
   at the start of the access (``doc/controller.rst``, ``doc/read_path.rst``).

GCLK edge too slow for the chain's start pulse
   With TOGGLE added, the dlclkp_1 clock gate drove 22 registers and the
   chain, and gave a 1.2 ns GCLK edge at ss. In the wake bench's deck of
   1 us power-downs at ss (``wake_held``) the chain's access latch then did
   not set in one access. The 16 data registers now take a clock
   gate of their own (``gclk_write``, passed on accepted writes only), and
   GCLK comes from a dlclkp_2 with seven registers (A_R, WE_R, WEB_R and
   TOGGLE) and the chain on it.

Write register late at 1.05 V
   In the assist_gain deck at 1.05 V, one mismatch sample's WE register
   settled 3.5 ns after TOGGLE, so T1 fired with READ still high from the
   read before and a read word line opened in a write. WE is now also
   registered inverted (WEB_R), and T1 waits until WE_R and WEB_R differ, so
   a slow write register delays the access instead.

Power over the limit once the reads drove Q
   With the extracted cells and reads that returned the right word, the
   power bench gave 551 uW at tt. The energy bench put 1.86 pJ a read in the
   controller (0.82 before), and each sense amplifier took about 63 fJ in
   every write: its isolation stayed open, SL or SLB followed the driven
   bitline down, and the set or reset inverter charged its output. The data
   registers' own clock gate took about 25 uW off. Three ways to keep the
   sense amplifier quiet in a write were tried on the drawn column. A
   separate isolation signal, closed through the write, left 503 uW but
   deepened the assist bench's dip to 252 mV (sf_hot) and 255 mV (ff) with
   the 2.1 um Cboost. A PMOS header over the set and reset inverters, off in a
   write, gave 490.5 uW, but it changed the column's devices and so every
   mismatch draw of the column, and assist_gain then missed its sample 1,
   whose cell needs a 2.6 um Cboost at 1.05 V. The kept variant drives the
   former WEN inverter from WPH (T1 of a write until the precharge is
   back), so its output is the supply of the set and reset inverters and
   the gate of their foot; with smaller SAE, PCH_B, WEN and WLEN drivers
   and a 2.0 um Cboost the clean-clone CI run of d3920ef gave 497.5 uW
   with every read right, and that of 54c40d2, with the row driver of Read
   word line short at sf_hot, 498.3 uW.

assist_gain turns on the column's draws
   The row writes eight mismatch samples at fs_cold and 1.05 V. At that
   supply a boosted write succeeds in about 85 to 95% of samples: in
   development runs with more seeds the earlier column wrote 19 of 20 and
   the header variant above 15 of 18. Changing Cboost between 1.8 and
   2.1 um did not change which samples wrote, but any change of a device in
   the drawn column draws new mismatch for every sample, so a layout change
   can pass or fail the row on which eight draws it gets. The write benches
   instance new devices after the columns so that the columns keep their
   draws.

Benches
-------

Sense amplifier unresolved in the offset bench
   With Q_SA sampled 1.1 ns after SAE, 28 of 40 mismatch samples at ss ended
   a bisection step with Q_SA near mid-rail, because a split within 1 mV of
   the offset regenerates slowly at 1.62 V and -40 C. The bench now samples
   Q_SA 3.1 ns after SAE, and ``scripts/offset.tcl`` fails any trial that has
   not reached a logic level.

First access after a stopped clock lost
   In the wake bench at ss, the first read after 1 us of power-down returned
   0 in two of four wake-ups. With a 2 ns maximum time step for the long
   stops, ngspice stepped over the timing chain's set pulse, which lasts about
   three inverter delays, on the first GCLK edge after a stop, so the chain
   never started. A run of the same cycles with a 50 ps maximum step read the
   word correctly. The wake and leakage benches then ran with ``trtol=1``,
   which keeps the long steps in idle time but resolves the set pulse. The
   first write after power-on at ss was the same case. The pattern bench
   showed it again with a 0.5 ns step limit (below).

Least split taken from a stray sense enable
   The read bench started from a DC solution with PD high. At ss that
   solution left the periphery partly powered, and SAE rose once at 9.6 ns,
   during the reset cycles, with the bitlines about 400 mV apart.
   ``scripts/split.tcl`` takes every SAE edge, so read_split gave 408 mV at
   ss, and the core read with mismatch was placed at ss as the corner of
   least split. The reads proper split 817 mV at ss. The read bench now
   starts from its presets (``uic``) like the other whole-macro benches, and
   fs_cold (654 mV) is the corner of least split, where column_read now runs.
   No read was in progress during the stray pulse and no bit was wrong. We
   have not looked at whether a macro left in power-down at ss can pulse SAE
   in the same way.

Time step against CPU time
   The kit's MOSFETs make the macro about 20,000 equations. ngspice takes the
   maximum time step from the print step, so a 1 ns step on a 100 us
   leakage run forced 100,000 steps, and the 50 ps print step of the pattern
   bench held it to 50 ps through every idle half-cycle. Runs of copies of
   the CI decks on the drawn column, four to eight side by side, gave these
   CPU seconds:

   ============================================  ======  ===========================
   Run                                           CPU s   Result
   ============================================  ======  ===========================
   pattern, sparse, 50 ps limit (CI deck)        1068    0 errors, 3.6456 ns at ss
                                                 at tt
   pattern ss, sparse, 0.5 ns limit              791     35 bit errors
   pattern ss, KLU, 0.5 ns limit                 425     27 bit errors
   pattern ss, sparse, 0.2 ns limit              816     0 errors, 3.8125 ns
   pattern ss, KLU, 50 ps limit                  604     0 errors, 3.6456 ns
   pattern ss, KLU, 0.1 ns limit                 450     0 errors, 3.6680 ns
   wake tt, sparse, trtol 1, 10 ns (CI deck)     908     12.666 ns
   wake tt, sparse, trtol 7, 10 ns               593     12.724 ns
   wake tt, sparse, trtol 1, 50 ns               710     12.666 ns
   wake tt, sparse, trtol 7, 50 ns               452     12.724 ns
   wake tt, KLU, trtol 1, 10 ns                  489     12.666 ns
   wake tt, KLU, trtol 7, 50 ns                  233     12.724 ns
   wake ss, KLU, trtol 7, 50 ns                  204     14.184 ns (14.087 in CI)
   core read ss sample, sparse                   35      0 errors, 2.7499 ns
   core read ss sample, KLU                      20      0 errors, 2.7499 ns
   ============================================  ======  ===========================

   With a 0.5 ns limit some reads returned the word before, because the
   solver stepped over an access. An earlier comparison had KLU four times
   slower on the core read, when that bench still began with a DC solve. From
   the start values (``uic``) KLU gives the same waveforms at about twice the
   speed. The benches now use KLU, the pattern and power benches a 0.1 ns
   limit, and the wake bench 50 ns with the default ``trtol``, which read
   every wake-up at ss. About 14 s of each core-read sample is spent reading
   the models with mismatch, before the first time step.

   With those settings the benches still came to 146 to 155 CPU minutes in
   CI. A 60 ns stretch of the pattern deck at tt spent 42 of its 56 s of
   analysis loading the devices, at about 4.5 Newton iterations a time
   point, and about 16 s before the first step. So the time step is no
   longer the lever. Device bypass (``.option bypass=1``) skips the
   evaluation of a MOSFET whose terminal voltages have not moved since the
   last iteration. We ran each deck at one corner with and without it, on
   the drawn column, three to five runs side by side:

   ============================================  ======  ===========================
   Run                                           CPU s   Result
   ============================================  ======  ===========================
   pattern tt, no bypass                         455     0 errors, 2.2492 ns,
                                                         word line 1.9684 ns
   pattern tt, bypass                            371     0 errors, 2.2625 ns,
                                                         word line 1.9701 ns
   pattern ss, bypass                            366     0 errors, 3.6609 ns
   read tt, no bypass                            198     2.1744 ns, split 801.47 mV
   read tt, bypass                               155     2.1746 ns, split 801.38 mV
   read ss, bypass                               164     3.5910 ns (3.59 in CI)
   power tt, no bypass                           316     414.78 uW
   power tt, bypass                              285     413.72 uW
   wake tt, no bypass                            239     12.726 ns, VDDP 1.7295 V
   wake tt, bypass                               190     12.720 ns, VDDP 1.7524 V
   model tt, whole-macro read, no bypass         88      2.1734 ns
   model tt, whole-macro read, bypass            82      2.1735 ns
   write fs_cold, 2 samples, 50 ps limit         24      flip 1.8433 to 1.9187 ns
   write fs_cold, 2 samples, 0.1 ns limit        24      flip 1.8408 to 1.9186 ns
   ============================================  ======  ===========================

   The pattern, read and power benches and the model's chain and read decks
   now use bypass. The access time moved by at most 1 ps, the word-line
   pulse by 2 ps and the average power by 0.3 %. The pattern's access time,
   which no row judges, moved by 13 ps. The wake and leakage benches
   leave it off, because the lowest VDDP at a wake-up, which is set by the
   leakage decay over 20 us of power-down, moved by 23 mV with it. The write
   bench spends about 2.5 s of each 5 s sample reading the models, and a
   coarser step limit saved nothing there, so it keeps 50 ps. The whole CI
   run of commit bde0d22 then took 127 CPU minutes, against 146 and 155
   before.

Assist benches on the chain's timing too slow for CI
   With the chain, 21 registers and the clock gate, each write ran a
   turn-off pass and then up to three writes, each from its own DC
   solution, about seven transient passes a run. A write run took 67 s of
   CPU at ss and 1.62 V, an assist run 31 s, and an assist_gain deck 185 s
   at 1.05 V. PA0's fall was set during a run, and a PWL corner set during a
   run is no breakpoint, so the solver stepped across it: with the write
   bench's 50 ps step limit the turn-off delay so measured was off by up to
   10 ps, the reruns did not converge, and WL0's pulse ended 1.494 to
   1.512 ns at 1.05 V. Each ``tran`` also spends about 2.4 s setting up the
   devices with mismatch before its first step, whatever the DC solution
   costs. Now only the first pass of a run sets PA0's fall during the run;
   every later pass sets it before it starts, from the last pass's WL0 rise
   and delay, so its corners are breakpoints and the pulse lands within
   2 ps (1.4984 to 1.5019 ns at ss and fs_cold). A run makes four or five
   passes, data 1 three and data 0 one or two, and no separate turn-off
   pass. Starting the
   first pass's PA0 edge at a solved time point still left the second pass
   4.7 ps off at ss, so the first pass's delay stays an estimate. GCLK comes
   from a PWL source through 500 ohm with a 100 ps edge in place of the
   clock gate, the four address registers, which drive nothing here, are
   gone, and the decks use device bypass. assist_gain includes only the
   kit's cells that the decks use, not the whole library (about 7 s a
   deck). Removing the clock gate and address registers changes the order
   of the mismatch draws, so the write figures are compared with the old
   control steps on the new circuit (same draws). CPU seconds from
   ``/usr/bin/time`` of ``signoff sim``, divided by the runs:

   ====================================  ======  ======  ======
   Bench                                 before  same    after
                                                 draws
   ====================================  ======  ======  ======
   assist, a corner (5 corners)          31      -       26
   write, a run (ss, fs_cold, 1.62 and
   1.5 V, 2 samples each)                67      47      38
   assist_gain, a sample (2 decks),
   fs_cold 1.05 V, 2 samples             370     260     224
   ====================================  ======  ======  ======

   The assist figures, before and after (mV below ground for dip and trip,
   ns for WEN's head start and WL0's pulse, worse write):

   ========  ===============  ===============  ===============  ===============
   Corner    nbl_dip_mv       nbl_trip_mv      wen_lead_ns      wl_pulse_ns
   ========  ===============  ===============  ===============  ===============
   tt        117.82, 118.59   116.82, 117.73   0.9520, 0.9531   1.3859, 1.3911
   ss        168.20, 168.29   80.67, 80.03     1.5077, 1.5088   1.4989, 1.4985
   ff        98.84, 102.23    51.63, 51.09     0.7173, 0.7131   1.1006, 1.1003
   fs_cold   123.37, 123.22   101.79, 102.32   1.2214, 1.2201   1.5020, 1.5000
   sf_hot    145.19, 144.30   87.58, 88.26     0.8165, 0.8163   1.2535, 1.2534
   ========  ===============  ===============  ===============  ===============

   nbl_rise_mv is 0 at every corner in both. The 3.4 mV of dip at ff and
   the 5 ps of chain pulse at tt come from GCLK's source. Every write run
   wrote and flipped nothing in both versions. On the same draws the flip
   time after WL0's rise moved by at most 2.5 ps, WEN's head start by 1.4 ps and
   the least held split by 0.3 mV. At fs_cold and 1.05 V both samples
   wrote with the boost and did not without it (data 1) in both versions;
   WEN's head start, 19.6 to 19.7 ns, moved by up to 5.6 ps and the flip time, 30 ns
   after the clock, by up to 13 ps, while the old steps left WL0's pulse
   1.4914 to 1.5063 ns against 1.4974 to 1.5003 ns. Most of the time saved
   is the smaller circuit (the "same draws" column); the passes set before
   they start save the rest and bring the pulse within 2 ps.

   The write bench keeps its 50 ps step limit and the assist bench 20 ps.
   ngspice takes the limit only from the ``tran`` line, and a resumed run
   keeps it, so it cannot be eased outside the write window; a 50 ps limit
   on the assist bench moved nbl_trip at ss by 18 mV.

Data register shared by the load columns
   One register for the 15 load columns' D_R, with their 45 fF of wire,
   moved nbl_trip of the data 1 write at ss from 81.16 to 98.16 mV below
   ground, and the data 0 write not at all: the register's slower rising
   edge into 15 write drivers shifts the kick. Every column keeps its own
   data register.

Presets in place of the DC solution
   Starting each pass from presets (``uic``) with the rails, latches,
   bitlines, chain nodes and word-line drivers preset gave the same figures
   at ss and fs_cold, but at ff nbl_dip moved from 98.8 to 116.5 mV. Nodes
   that only leakage sets, the sense amplifiers' tail (1.61 V at ff, 1.17 V
   after 0.2 ns from 0 V) and a stack node of the chain's reset gate, do not
   settle before the clock, and the tail draws charge from the bitlines
   (30 mV on BLB). At fs_cold and 1.05 V the assisted data 0 write then
   failed on both samples. Presetting the tail to the supply moved the dip
   at ff to 79.8 mV, the other way. The passes keep the DC solution.

Layout
------

Bitline wire of the first drawn column
   The first column drew the bitcell like the periphery, as an nMOS row and a
   pMOS row with a track channel between them. The cell was 5.9 um tall, the
   bitline straps ran 105 um, and the supply straps ran 0.4 to 0.8 um beside
   them, so each bitline carried 28 fF of wiring against the 8 fF estimate.
   The extracted column read and wrote at every corner, but its dip fell to
   61 mV at fs_cold. A hand-drawn cell 3.0 um tall, with the supply straps
   3 um from the bitline straps, brought the wiring to 16 to 17 fF.

Plate line across the write driver
   With the boost capacitor placed next to the pull-downs and its plate driver
   left at the far end of the write driver, the PLATE track ran about 25 um
   and the dip at fs_cold fell from 69 to 63 mV, since the plate edge slowed.
   The pull-downs, the capacitor and the plate inverters now sit side by side,
   which keeps VNEG at 4.3 fF and PLATE at 3 fF.

Dip of the extracted column below 80 mV at fs_cold
   With the 1.15 um Cboost, the assist bench on the extracted column gave
   71.2 mV at fs_cold and 81.5 mV at ff, against 131.9 mV at fs_cold on the
   schematic without wire estimates. The drawn column adds 16 to 17 fF of
   wiring on each bitline, 4.3 fF on VNEG and larger junctions, and the dip
   goes roughly as Cboost over the total. Cboost is now a 1.58 um square,
   which gives 118 mV at fs_cold and 211 mV at sf_hot on the extracted
   column, about 38 mV inside the window at both ends. We centred it in mV
   rather than in ratio. A 1.45 um square, near the ratio centre, gave 103
   and 188 mV, which leaves only 23 mV at fs_cold, the corner with the low
   MIM and the slowest write. Resizing the plate driver or the footer did not
   narrow the spread between the two corners, so both keep their sizes. With
   a 1.5 um Cboost, a 3 um plate driver made the write driver 1.5 um taller
   and lowered the dip by 2 to 5 mV, and a 2 um footer raised it by 1 to 2 mV
   at both corners.

Unequal sense latch loads
   With the set inverter at the far end of the sense amplifier, the SLB track
   ran about 8 um further than the SL one, and the latch nodes carried 9.9 and
   9.1 fF. The set inverter now sits next to the reset path, which brings SLB
   to 9.2 fF.

Slow output latch on the drawn column
   The first drawn column spread each periphery leaf over 45.8 um, and the
   macro's access time at tt went from 1.57 ns on the schematic to 3.10 ns,
   with the average power up from 280 to 439 uW. Compacting the periphery to
   a 17.9 um column cut the internal wiring (SL and SLB from 9.1 to 6.7 fF,
   SA_OUT from 8.0 to 5.7 fF). With T2 moved to a 0.3 um pair the access is
   now 2.18 ns at tt and 3.59 ns at ss. The rest of the gap to the schematic
   sits in the output latch: in the column alone at ss, SET rises 170 ps and
   OUT 500 ps later than on the schematic, because minimum devices drive the
   wire that the layout adds. The resized output latch, set path and Q_SA
   buffer, with a faster latch, are described in the read path document,
   section On the extracted column.

SAE under chain mismatch
   With T2 as one minimum pair, SAE followed the word line by 0.125 ns at
   fs_cold, and in one of 40 samples the chain's mismatch brought it to
   0.05 ns, where two columns read wrong at 80 mV of split. T2 is now one
   pair with 0.3 um long weak devices, which moves SAE 0.24 to 0.39 ns after
   the word line on the extracted column. The core read then gave 0 wrong
   bits in 40 samples at ss and in the 8 samples tried at fs_cold.

Offset bench without its leaf
   When the drawn column replaced its four leaves in the cell list, the
   offset bench, which instantiates the sense amplifier alone, lost the
   subcircuit and every sample stopped with an unknown subckt. It now
   includes the sense amplifier's netlist itself, as the snm and assist
   benches include the bitcell, precharge and write driver.

Runs killed for memory
   A whole-macro ngspice run holds about 2.5 GB. Crossing runs started beside
   a CI run pushed the machine past its 24 GB, and the kernel killed three of
   the CI's pattern runs and four crossing runs. Long runs must not share the
   machine with CI.

Wake-up after a collapsed rail
   After a long power-down at ss and 85 C the first read came 20.89 ns after
   PD. The rail-good detector pulled SENSE down through a 0.42/4 NMOS, so
   VDDP_OK rose 0.5 to 1.1 ns after VDDP had reached 85% and just missed the
   sampling edge, and the header gate fell through a 2 um device. The ratioed
   inverter also tripped anywhere from 67% of VDD (ss) to 86% (ff). The
   detector is now a Schmitt trigger whose NMOS feedback sets the rising trip
   at 83 to 88% of VDD at every corner, and the header gate drive is about
   2.5 times stronger. t_R from 0 V fell from 1.50 to 2.71 ns over the corners
   to 0.77 to 1.20 ns, with the VDD droop into 1 ohm up from 14 to 26 mV to
   23 to 42 mV. The wake bench now starts from the preset state of a long
   power-down at every corner and places PD from the corner's own t_R.

Reads stepped over in the wake bench
   The first version of the collapsed-rail event ran in the wake deck with
   its 50 ns step limit. At ss the solver took 1.2 to 2 ns steps through the
   reads after the wake-up, and 5 of the 16 reads (43 bits) returned the word
   read before, as the pattern bench had seen with a 0.5 ns limit. The
   collapsed-rail event now runs in its own deck with a 0.1 ns limit, and the
   1 us power-downs stay in a second deck whose step may grow while CLK is
   stopped. A pacing source with a corner every 0.1 ns was tried first and
   cost more than 13 CPU minutes a run, because every breakpoint cuts the
   step after it.

Detector current with VDDP parked mid-rail (open)
   The Schmitt detector keeps VDDP_OK high in power-down until VDDP falls
   below 45 to 60% of VDD, and MS1K (0.42/8, the longest nfet_01v8 bin)
   holds its pull-down on meanwhile. With the power gate alone at ff, 1.98 V
   and VDDP forced in power-down, the supply then draws 0.4 uA (VDDP at 75%,
   -40 C) to 7.7 uA (75%, 85 C), against under 0.1 uA once VDDP_OK has
   fallen. The leakage row is not touched, because VDDP settles at 7 mV at ff
   and 85 C, but at ff, -40 C and 1.98 V VDDP parks near 1.39 V (70%) after
   1 ms. A keeper that loses to MS1P well above 70% in power-down, for
   example two long devices in series, is the next step. It has not been
   tried.

Keeper attempts for the parked-VDDP current (open)
   We tried to bring the detector's power-down current under 0.5 uA at
   every parked VDDP and did not get there without slowing t_R. The figures
   come from block decks on the schematic power gate alone, with HDR_B high
   and VDDP stepped down by 2% of VDD, the current read in the VSS return.
   None of the variants below was kept, so the cell is unchanged.

   The first limit is MS1P itself. With SENSE low, a 1/0.15 pfet_01v8 at
   ff and 85 C conducts 57 nA with VDDP at VDD and 0.68 uA with VDDP at 90%
   (a 0.42/1 device conducts 4.5 nA at 70%). So with today's MS1P, VDDP_OK
   would have to fall above 90% at ff and 85 C. The second limit is that
   the current just before VDDP_OK falls equals what the pull-down can
   sink, and long devices in series do not get that under 0.5 uA. One
   0.42/8 nfet at full gate drive carries 13.7 uA at ff and -40 C, and four
   in series carry 3.5 uA. The 0.42/20 bin stops ngspice at ss with a
   negative Pclm. Two 0.42/20 in series also made the step before the fall
   worse (25 to 44 uA), because SENSE then crosses MS2 slowly.

   A long MS1P (0.42/1), a diode-connected 0.42/1 under MS1K, a half latch
   on SENSE that acts only while HDR is low, and MS2N at 0.42/4 left at most
   0.2 uA on every step where VDDP_OK had settled (ff, tt, ss and fs at
   -40 and 85 C, ff also at 27 C), with the power-down falling trip at 40
   to 62%. Two problems remained. Before the fall, SENSE climbs toward the
   threshold of MS2 for about 1 us, and that step still averages 1.6 uA at
   ff and -40 C and 1.25 uA at tt and 85 C. Also t_R went from 0.84 to
   1.49 ns at tt and from 1.13 to 1.92 ns at ss in the wake bench's rail
   deck on the extracted column (signoff sim at tt and ss, whole-macro part
   stopped). The long MS1P lets go of SENSE early, VDDP's rise lifts SENSE
   to about 2.0 V at tt through its gate, and MS1F then holds SENSE_MID high
   for 0.6 ns longer. Keeping MS1P at 1/0.15 behind an HDR_B switch, with
   the long device beside it for power-down only, still gave 1.20 ns at tt
   against 0.81 ns for today's cell in the same schematic-column deck.
   In that deck the diode and the half latch alone cost 0.05 ns (0.86 ns)
   and the long pfet on VDDP alone 0.16 ns (0.97 ns), so the next try
   should leave the pull-up side of SENSE as it is.
