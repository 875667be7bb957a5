Design review findings
======================

The plan was reviewed twice before design work, by reading the specification
and the plan and working concrete cases by hand (rows R, N and S). The first
transistor version was then reviewed from a clean-clone CI run, its netlists,
benches and waveforms (rows B, C and P), and the drawn column added rows X.
The signed-off macro with its extracted column was reviewed from a
clean-clone CI run, block decks on copies of the extracted column and a
longer random access sequence (rows W, A, B4 and L).
No limit of the specification was eased. The last column
names the bench or row of ``signoff/bogsel.toml`` that covers the case, or the
pending item where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Every write. With the footer gate and the Cboost plate on one line, the
       footer conducts until the edge is within a threshold of VNEG, so only
       the last 0.4 to 0.55 V couples and the dip is 30 to 55 mV.
     - BOOST_B drives the footer directly and the plate through two local
       inverters in each write driver, so the footer is off before the plate
       falls.
     - assist bench (``nbl_dip``) at every corner with BOOST_B loaded by 16
       drivers. The planted footer fault is a listed miss (see X2).
   * - R2
     - serious
     - A write to word 3, then an idle cycle with CE low, WE high, A=9 and
       D=5555. An enable registered on the clocking edge is still high for a
       clock-to-Q and starts a write of word 9.
     - The access decision is made before the edge and held in a
       ``sky130_fd_sc_hd__dlclkp`` clock gate. A, D and WE load only on
       accepted edges.
     - pattern bench: idle cycles after a write and after a read with other A
       and D on the bus and WE high, PD right after a write, every word read
       back (``function_typical``, ``function``).
   * - R3
     - serious
     - An SAE tap that leaves 40 mV of split at a skewed corner passes every
       locked row, yet is 2.7 sigma of a 15 mV offset.
     - The read bench prints the smallest split at SAE, and a 40-seed core
       read at the corner of least split must read every bit.
     - rows ``read_split`` and ``column_read``.
   * - R4
     - serious
     - 100 MHz at ss, PD falling 2.4 ns after a rising edge. VDDP_OK misses
       the falling-edge sample and Q is valid after 20.5 to 21.5 ns.
     - VDDP_OK keeps its falling-edge sample. The budget is closed where VDDP
       really sags, and the wake bench runs the worst phase.
     - wake bench, PD falling 0.3 ns before a falling edge, 2.4 ns after a
       rising edge and 0.5 ns before the first rising edge (``wake_up``).
   * - R5
     - serious
     - Low MIM corner at 1.62 V with slow NMOS gives 64 to 86 mV of dip, and
       the plan's corners never ran that pairing.
     - fs_cold carries the low MIM and sf_hot the high one. Cboost is sized
       on the extracted column.
     - ``nbl_dip`` at every corner, ``assisted_write`` with 40 seeds at
       fs_cold.
   * - R6
     - serious
     - The plan ran writes at the kit's sf section, which is fast NMOS with
       slow PMOS, so it ran the easiest write and the easiest read stability.
     - Corners fs_cold for writes and sf_hot for disturb, and read SNM at
       1.62 V at every corner.
     - the locked corners and ``read_snm``.
   * - R7
     - moderate
     - The leakage bench under a 100 MHz clock draws about 70 uA in the
       flip-flops, and VDDP is still near 1.9 V after 2 us.
     - Clocks are gated in SLEEP, CLK is held low in the bench, and the
       figure is taken only once the VDDP slope is under 1 mV/us.
     - leakage bench (``pd_leakage``), which prints no current while VDDP
       still moves.
   * - R8
     - moderate
     - Power-on with PD high, then wake-up with a write first. The output
       latch on VDDP powers up random and Q shows it once READY rises.
     - SLEEP clears the output latch through an NMOS driven from VDD.
     - wake bench (Q must be 0 at every PD falling edge) and the reset test
       of the logic bench (``logic_reset``).
   * - R9
     - moderate
     - The macro has about 20,000 equations, so an active 10 ns cycle costs
       about 12 CPU seconds and CI is 155 to 170 CPU minutes.
     - The tt pattern run is timed first, cells are preset with ``.ic`` and
       CLK stops in power-down except near the PD edges.
     - CPU times recorded in the README.
   * - R10
     - moderate
     - At ss the clock buffer and register take 1.0 to 1.2 ns to A_R and the
       isolation gate 0.3 to 0.45 ns, so CLK to Q is 3.2 to 3.9 ns.
     - Budget from the Liberty tables and keep port buffers off A_R and Q.
     - read bench (``access_time``); the 3 ns stretch row is printed only.
   * - N1
     - noted
     - At 1.98 V with a 250 mV dip the selected access device and the driver
       see up to 2.23 V for about 1 ns a write.
     - Inherent to a negative bitline in the specification's window. The dip
       is kept near the middle of the window.
     - ``nbl_dip`` at sf_hot; the datasheet will state it.
   * - S1
     - serious
     - ff, 85 C. PD is sampled high and the next falling edge samples
       VDDP_OK high before VDDP sags. CLK then stops low, VDDP collapses, and
       PD falls 0.5 ns before the first new rising edge. The stale sample lets
       that edge end SLEEP and start an access on a collapsed rail.
     - The VDDP_OK flip-flop is cleared asynchronously while HDR_B holds the
       header off, so SLEEP holds until a falling edge after PD has fallen
       finds VDDP good. The cold-corner wake-up grows to about 1.5 cycles plus
       one access.
     - logic bench, PD falling with CLK stopped 0.5 ns and 3 ns before the
       edge that restarts it after 3 us of power-down (``logic_bench``). On
       transistors the wake bench starts from a preset collapsed rail with
       the PD reset held for two edges (``wake_up``); the 20 us decay it
       replaced is no longer simulated.
   * - S2
     - serious
     - Writes with mismatch are proved with a 1.5 ns word-line pulse forced
       by the bench. A chain that gives 1.2 ns at fs_cold or 1.3 ns at ss
       meets every row, yet a weak cell then fails to write in the macro.
     - The chain gives at least 1.5 ns at ss and at fs_cold, and the pattern
       bench measures the macro's own write pulse on four word lines.
     - row ``write_pulse`` (``pattern.wl_write_ns`` at least 1.5 ns at ss and
       fs_cold).
   * - B1
     - serious
     - One Q bit settles 9.8 ns after CLK and fifteen at 2.0 ns. The late bit
       is wrong at the strobe, so it counts as one bit error, but its delay
       is skipped and the read bench printed t_access_ns = 2.0, which no row
       on bit errors caught.
     - ``scripts/check_q.tcl`` prints no access time when any bit is wrong at
       its strobe, so ``access_time`` fails with a missing figure. The read
       and power benches' bit errors get rows of their own.
     - rows ``read_bits`` and ``power_bits``; the test "one bit after the
       strobe gives an error and no access time" in
       ``tests/test_check_q.tcl``.
   * - B2
     - serious
     - With no preset every cell settles at Q = 0 from the operating point,
       so the pattern and wake benches wrote only 0 to 1, and the write and
       assist benches drove only BLB (data 1). A write driver whose BL-side
       pull-down is open passed every row.
     - The pattern and wake benches preset each written word to its
       complement, so every write flips every bit of its word and each
       column is written both ways and read back. The write and assist
       benches run data 1 and then data 0 (BL driven, cells preset to
       Q = 1) in one run, and print each polarity's figures beside the
       worse of the two under the names the rows read.
     - ``function``, ``wake_up``, ``nbl_dip``, ``assisted_write`` and
       ``write_disturb``; ``tests/test_bench_vectors.tcl`` checks the
       presets of both tables, ``tests/test_write_cells.tcl`` and
       ``tests/test_nbl_dip.tcl`` the choice of the worse polarity in both
       orders.
   * - B3
     - serious
     - No bench saved READY, so an inverted, stuck or early READY passed
       every row.
     - The wake bench saves READY and CLK. ``scripts/wake.tcl`` samples READY
       at each CLK rising edge. It must be low at PD falling and at every
       edge before the one that serves the first correct read, and high from
       the edge after that one until PD rises.
     - row ``wake_ready`` (``wake.ready_errors``); the inverted, early, late
       and stuck cases in ``tests/test_wake.tcl``.
   * - C1
     - moderate
     - The write bench with the Cboost plate held high still wrote in all 40
       samples at fs_cold and 1.5 V, so ``assisted_write`` passes with or
       without Tran-NBL and no figure shows what the assist buys.
     - The margin run writes the 40 samples with and without the boost at
       fs_cold, 1.62 V and 1.5 V, over four WLEN pulses, and reports how many
       wrote and the slowest flip. The shortest pulse that writes every sample
       is the same with and without the boost (0.15 ns at 1.62 V, 0.2 ns at
       1.5 V), because BOOST_B falls about 0.3 ns after the cell has flipped.
       Four shorter boost delays were tried. Those that move the plate ahead
       of the trip let the bitline float up before the kick and cut the
       extracted dip at fs_cold to 53 and 21.5 mV, so the fix lies in the
       write driver and stays pending (``assist_margin``).
     - ``make assist-margin`` (outside CI), results in
       ``doc/assist_margin.rst``.
   * - X1
     - serious
     - The drawn column at fs_cold. Its bitlines carry 16 to 17 fF of wire and
       VNEG 4.4 fF, against the 8 fF that the schematic estimated, and the
       1.15 um Cboost then gives a 71 mV dip, below the 80 mV limit (ff is
       81.5 mV).
     - Cboost is 1.58 um square, sized on the extracted column, so the dip
       is 118 mV at fs_cold and 211 mV at sf_hot, 38 mV inside the window at
       both ends.
     - ``nbl_dip`` at every corner on the extracted column; the planted fault
       ``write_driver_small_cboost`` (Cboost left at 1.15 um) must fail it.
   * - X2
     - moderate
     - The planted R1 slip (footer gate back on the plate node) keeps LVS
       matched and lowers the extracted dip only to 110 mV at fs_cold and
       153 mV at sf_hot, so no row catches it. The local plate inverters pull
       the plate down fast enough that the footer is nearly off before the
       plate has moved far.
     - None in the design. The patch stays in ``tests/faults`` as a listed
       miss on ``signoff/pending``.
     - ``fault_footer_on_plate`` on ``signoff/pending``.
   * - X3
     - minor
     - At ss and tt VDDP sits about 20 mV above VDD after the header turns
       off (1.644 V at ss with VDD at 1.62 V), from the header gate's
       coupling.
     - None. It decays with the periphery's leakage and stresses nothing.
     - the wake bench prints ``vddp_at_pd_v``.
   * - P1
     - serious
     - ss, read of row 15 after row 0. The word line rose 2.75 ns after CLK
       behind four long-channel inverter pairs, and SAE fired with the split
       at 1.66 V, after the bitline had fully discharged, so the access time
       was 3.99 ns.
     - The read word line opens at T1, right after the decoder has settled,
       and SAE fires at T2, at a split set from the sense amplifier's
       measured offset (sigma under 10 mV at every corner). T2 is one long
       pair (L of 0.3 um), so that mismatch in the chain cannot pull SAE up
       to the word line.
     - ``access_time`` and ``read_split`` at every corner on the extracted
       column, ``sense_offset`` (40 seeds a corner), ``column_read`` (40
       seeds); the path breakdown is in ``doc/read_path.rst``.
   * - W1
     - serious
     - ss at 85 C, VDDP at 0 V after a long power-down and PD falling 2.4 ns
       after a rising edge. VDDP_OK rises 2.75 ns after PD, just after the
       falling edge that samples it, and the first correct read comes
       20.89 ns after PD. The rail-good detector alone took about 0.9 ns,
       and the wake bench collapsed the rail only at ff.
     - A Schmitt rail-good detector on VDD and a stronger header-gate drive
       bring t_R (HDR_B falling to VDDP_OK from 0 V) from 1.50 to 2.71 ns
       down to 0.77 to 1.20 ns over the corners and ss at 85 C, with the
       rising trip at 83 to 87% of VDD. The wake bench measures that
       corner's t_R on the power gate first and then places PD so that
       VDDP_OK rises about 1 ns after a falling edge, from a preset collapsed
       rail at every corner. The cold-corner worst phase with the rail held
       up is an event of its own.
     - rows ``wake_up``, ``wake_ready``, ``wake_bits``, ``rail_good_trip``
       and ``wake_droop`` at every corner; ``make crossings`` at ss_hot gave
       18.46 ns (``doc/crossings.rst``). The detector's current with VDDP
       parked mid-rail is in ``doc/design_notes.rst``.
   * - W2
     - serious
     - sf_hot, extracted column. The driven bitline reaches -217 mV, is back
       at -16 mV 0.34 ns later and then sits 3 to 8 mV above ground for the
       rest of the pulse, and at ff 11 to 13 mV above ground for 0.6 ns. A
       50 ps dip would have passed the row, which judged the peak only.
     - The assist bench also prints the driven bitline's level when the
       selected cell's nodes cross, its highest level from the word line's
       rise to that point, and the time below -80 mV, each the worse of the
       writes of data 1 and 0. The boost now lands before the trip (next
       row), and the datasheet no longer says the bitline stays below
       ground for the rest of the pulse.
     - rows ``nbl_trip`` (below ground at the trip) and ``nbl_rise`` (at
       most 5 mV above ground before it) at every corner, with
       ``tests/test_nbl_dip.tcl``; the fault ``write_driver_footer_on_plate``
       fails ``nbl_trip``.
   * - W3
     - serious
     - Retention through power-down was read back on words 1 and 2 only, and
       the pattern had no power-down. A timing-chain latch that woke set
       would write word 0, which no bench read after a wake.
     - The collapsed-rail event presets all 16 words and reads all 16 back,
       and the pattern enters power-down right after its last write and
       reads every word after waking.
     - rows ``wake_bits`` and ``function``; ``tests/test_bench_vectors.tcl``
       checks that every word is preset and read back.
   * - A1
     - serious
     - BOOST_B fell 0.27 to 0.35 ns after the selected cell had flipped at
       fs_cold, so the same samples wrote with and without the boost.
       Earlier boosts let the bitline float up, because the footer turned
       off 0.22 ns before the plate fell on the extracted column.
     - The boost delay is one NAND2 of WLEN and WEN, so the plate falls 11
       to 19 ps before the word line rises at every corner and stays there
       at 1.05 V. The footer and the plate now switch from one local node,
       and Cboost is a 1.72 um square. The writes are faster, but the kick
       is spent in 0.1 to 0.2 ns and a weak cell near Vmin trips later.
       Three attempts to buy supply margin are recorded, and none holds
       every row.
     - rows ``nbl_trip``, ``nbl_rise``; ``assist_gain`` and
       ``assist_margin`` on ``signoff/pending``; ``make assist-margin``
       (``doc/assist_margin.rst``).
   * - A2
     - moderate
     - The read took 3.591 ns at ss against the 3 ns stretch. SAE to Q_SA
       took 1.18 ns on the drawn column, through minimum set devices and
       output latch.
     - Wider set path and output latch, a sharper SAE and the read word line
       ended from the T2 pair. SAE to Q_SA at ss is 0.61 ns.
     - ``access_time_stretch`` at every corner (``doc/read_path.rst``).
   * - A3
     - noted
     - Write Vmin at fs_cold with a 1.5 ns pulse, 40 seeds, was between 1.1
       and 1.2 V with and without the boost.
     - It is measured again for each design of the boost.
     - ``make assist-margin``, Vmin table in ``doc/assist_margin.rst``.
   * - B4
     - moderate
     - A longer random sequence found slower reads than the read bench,
       3.666 against 3.591 ns at ss. The slowest is a read of row 0 right
       after a write to row 15, and the read bench only read after reads.
     - The read bench adds a read of row 0 right after a write to row 15 and
       a read of row 15 right after a write to row 0, each with the opposite
       data. The pattern bench still found one read at ss 54 ps slower than
       the read bench's worst, which is recorded as open.
     - ``access_time`` and ``model_access``; the slower pattern read is on
       ``signoff/pending`` (``read_worst``).
   * - L1
     - moderate
     - The drawn sense amplifier had +10 to +14 mV of systematic offset from
       unequal coupling into SL and SLB, while the offset row ran the
       schematic only.
     - The offset bench also runs on the extracted column's amplifier. With
       the tail device moved to the end of its row the systematic offset is
       0.5 to 2.5 mV, and 2.5 mV plus six times the worst sigma (10.4 mV)
       is 66 mV against the 100 mV of ``read_split``.
     - rows ``sense_offset_drawn`` (20 mV at most) and ``sense_offset``.
   * - L2
     - minor
     - During writes SL stuck at 0.8 to 0.88 V on the driven side, so the
       RESET inverter drew crowbar current on every write.
     - A foot that WEN turns off sits under the set and reset inverters. A
       WEN-gated device in series with the isolation slowed the read latch
       and was dropped, so the undriven bitline is still held through the
       isolation device during a write.
     - energy bench, write energy of the sense amplifiers
       (``make energy``, datasheet).
   * - L3
     - moderate
     - A row of sixteen 17.9 um columns is 286 um long, yet the row lines
       carried 8 to 15 fF of estimate.
     - The estimates assume the core at the bitcell pitch, sixteen 3.5 um
       columns or about 56 um a row at 0.2 fF/um, on top of the extracted
       column's own piece: 12 fF on each word line, 16 fF on PCH_B, SAE, WEN
       and BOOST_B, 14 fF on WLEN and 10 fF on each predecode line.
     - ``scripts/gen_macro.tcl``, every whole-macro bench.
   * - L4
     - noted
     - Over-stress of the negative bitline at the 1.98 V corners, across the
       selected access device, the driver and the precharge.
     - Measured on the extracted column and stated in the datasheet with its
       duration. There is no lifetime basis for it.
     - assist bench at sf_hot and ff (``doc/assist_margin.rst``,
       Over-stress).
   * - L5
     - moderate
     - CI took 143 CPU-minutes of its 165, so every new event had to be
       paid for.
     - The collapsed-rail wake starts from presets in place of a 20 us
       decay, and each bench's CPU time is recorded in the README.
     - the README's run-time table, from the clean-clone CI run.

Review of the macro's own write timing
--------------------------------------

The reworked assist and read were reviewed from a clean-clone CI run, the
leaf, column and macro netlists, probes of the pattern deck on copies of its
run folders and a longer random sequence kept outside the project. Its
findings keep that review's labels R1 to R8 in this section. Before the
write path was changed, the plan of the change (WEN from T3, BOOST_B from the
timing chain onto the footer directly and the plate through local inverters,
symmetric select inverters) was reviewed by reading the specification and
that plan alone and working cases by hand and in small decks (rows D1 to D3).

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - In the macro WEN (from T4) led the word line by 0.01 to 0.08 ns, so
       the boost fired on a driven bitline still at 1.4 to 1.7 V and the
       footer then left it floating: no dip at ff, -7 to -44 mV at fs_cold,
       and 23 wrong bits in the pattern at fs_cold. The assist benches drove
       WEN 0.4 ns ahead from ideal sources.
     - WEN rises at T3, three chain pairs before the write word line (T6).
       BOOST_B comes from the chain, one NAND3 from T6_D in step with the
       write word line's, and turns the footer off directly; each write
       driver's two plate inverters put the plate's fall on the word line's
       rise. Cboost grew to a 2.1 um square so that the kick outlasts the
       charge the flipping cell pours into the floating bitline.
     - assist, write and assist_gain benches on the macro's timing chain and
       registers with sixteen columns of load (``nbl_dip``, ``nbl_trip``,
       ``nbl_rise``, ``assisted_write``, ``write_disturb``); the pattern
       bench's write-path rows (``macro_dip_least``, ``macro_dip_most``,
       ``footer_off_level``, ``footer_lead``, ``plate_before_trip``) for
       every write of columns 0 and 15 at every corner.
   * - R2
     - serious
     - WEN fell 0.1 to 0.17 ns before PCH_B and the select lines turned off
       through 0.42 um devices, so 57 to 74 fC a column flowed through the
       pull-down after the precharge returned (1.6 to 2.1 pJ a write).
     - Select NANDs of 0.84 um PMOS and 1.5 um series NMOS into a 1.5/1 um
       inverter, equal rise and fall; WEN ends at T7 with the word line.
     - ``select_off`` (SEL and SELB at PCH_B falling, every write of columns
       0 and 15); ``make select-charge`` takes the charge through both
       pull-downs after PCH_B falls once a corner on the schematic column
       (``doc/design_notes.rst``, Charge through the pull-downs after the
       precharge).
   * - R3
     - serious
     - The sense amplifier's tail conducts before its isolation closes, and
       ``read_split`` judges the bitlines, not SL - SLB.
     - Not in this change: the sense amplifier's own isolation enable and a
       read word line that ends at the split are the next change.
     - ``signoff/pending`` (``read_worst``); the next change.
   * - R4
     - serious
     - 595.8 uW at tt against 500: boost drivers, the crowbar of R2, the
       sense amplifiers open to the bitlines in writes and SAE.
     - The footer inverter and the per-column boost drivers are gone (the
       footer sits on BOOST_B, the plate takes two small inverters), the
       crowbar of R2 is gone, and BOOST_B's decision is a small NAND3: 493.9
       uW at tt. The sense amplifiers' isolation still opens in writes
       (about 1.4 pJ a write); closing it is part of the next change, with
       the amplifier's own isolation enable.
     - power bench (``average_power``); ``make energy`` for the table in
       the datasheet.
   * - R5
     - serious
     - function and average_power, once met, were moved to the pending list
       in the change that broke them.
     - ``signoff/met`` lists every met row, and ``make test`` fails when a
       pending line names one of them or a pending line of the
       specification names other than one row.
     - ``scripts/check_lists.tcl`` in ``.ci/run``, with one case of each
       kind in ``tests/cases/lists/``.
   * - R6
     - moderate
     - The pattern read a word after a write slower than the read bench's
       worst read at ss.
     - Not in this change.
     - ``signoff/pending`` (``read_worst``).
   * - R7
     - moderate
     - Footer and plate switched within 5 to 10 ps of each other, a few
       picoseconds from the planted footer-on-plate fault.
     - The footer's gate is BOOST_B itself and the plate follows two
       inverters later, the first of them switching low in BOOST_B's edge.
     - ``footer_lead``: BOOST_B below 0.35 V at least 20 ps before the plate
       has fallen 5% of the supply, every write of columns 0 and 15, every
       corner; the footer-on-plate fault.
   * - R8
     - moderate
     - CI took 180 CPU-minutes against 165.
     - Not met. The write benches on the macro's timing carry the chain, the
       registers and sixteen columns of load in each of their 240 runs; their
       load columns were trimmed to the parts that switch in a write, which
       cut a run from about 140 to about 12 CPU seconds, but CI still took
       186 CPU minutes (clean-clone run of 8a15692).
     - the README's run-time table, from the clean-clone CI run; the
       closing note of this change.
   * - D1
     - moderate
     - A 1.25 um Cboost was estimated by hand to dip 246 to 249 mV at
       1.98 V with the high MIM corner, near the 250 mV bound.
     - The Cboost was sized on the extracted column on the macro's timing,
       where the dip is 117 to 188 mV with a 2.1 um square.
     - ``nbl_dip`` at every corner (sf_hot has the high MIM corner),
       ``macro_dip_most`` in the pattern at every corner.
   * - D2
     - lesser
     - READ and WRITE settle near T1, so a read word line could start as a
       runt after a write.
     - The read word line's gate takes READ, one inverter after WE_R, which
       settles before T1; WEN and BOOST_B come from T3 and T6.
     - the pattern bench reads right after writes at every corner, with WEN
       in every read (``wen_in_pattern_reads``); the read bench's reads
       right after writes (``wen_in_reads``).
   * - D3
     - lesser
     - The access latch is not reset in SLEEP, so a hot wake-up could start
       a phantom write.
     - Not changed: the power-up capacitors on ACTIVE and HOLD start the
       latch at rest, and the wake bench wakes from a collapsed rail.
     - wake bench at every corner (``wake_up``, ``retention``); a wake with
       the latch preset set is not run.

Review of the read timing against the registers' real delay
-----------------------------------------------------------

With the controller's cells simulated as their layouts extract, reads raced
the address and write registers (row T0), and the documents gave access
figures of the fast cells (row T6). Two changes of the plan, the
replica of the address path that starts the chain and the power they cost
back, were each reviewed before the design work by reading the
specification and that change of the plan alone and working cases by hand
and in small block decks (rows T1 to T5 and P1 to P5). The figures of the
last column come from the clean-clone CI run of 54c40d2.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T0
     - serious
     - With the cells as extracted, WLEN rose before the predecoder and READ
       settled; reads returned the old word at tt, ss and fs_cold.
     - T1 waits for a register through a replica of the predecoder path.
     - pattern, every corner.
   * - T1
     - serious
     - TOGGLE flips in every access, so the replica takes its rising and
       falling edges in turn. The review's block decks put the faster edge
       0.03 to 0.06 ns ahead without mismatch and up to 0.13 ns ahead in 20
       mismatch seeds at ss.
     - The replica's margin was not trimmed below that: WLEN rises 0.18 (ff)
       to 0.38 ns (ss) after the last predecoder output in development runs
       without mismatch (``doc/read_path.rst``). A 40-seed run of the address
       path against the replica with mismatch has not been run.
     - pattern at every corner (nominal devices); column_read with mismatch
       in the column only.
   * - T2
     - serious
     - The replica adds about its own delay to every read, at ss the
       slowest corner.
     - Taken: the access time is 3.39 ns at ss in the read bench and
       3.46 ns in the pattern, inside the 5 ns row; the 3 ns stretch is
       missed.
     - ``access_time`` (read and pattern benches).
   * - T3
     - moderate
     - A transparent latch in place of the registers would start the chain
       sooner and win back the stretch row.
     - Not taken: the change keeps to the timing of the chain and adds no
       other feature.
     - the stretch row stays printed as missed.
   * - T4
     - moderate
     - A power-up with the access latch set (ACTIVE high) leaves the chain
       waiting for a TOGGLE move that only the first access gives.
     - The access latch's power-up capacitors start it at rest, as before.
     - wake bench from a collapsed rail at every corner (``wake_up``,
       ``wake_bits``); a power-up with ACTIVE preset high is not run.
   * - T5
     - moderate
     - Four more registers and the replica on the write benches' 240 runs
       add CPU time to a CI that was already over its 165 CPU minutes.
     - The write benches instance the new parts after the columns; the time
       is recorded.
     - the README's run-time table.
   * - T6
     - moderate
     - The documents gave 1.86 and 2.97 ns and a met stretch row from cells
       simulated fast; at ss the cells as extracted read in over 3 ns.
     - Figures from runs on extracted cells; stretch written as missed.
     - README, datasheet.
   * - P1
     - serious
     - With the reads right, the power bench gave 551 uW at tt.
     - The data registers' own clock gate, the sense amplifiers off their
       rails through a write (WPH), smaller chain drivers.
     - ``average_power``: 498.3 uW with every read right.
   * - P2
     - serious
     - A separate clock gate for D_R whose enable differs from GCLK's at the
       wake-up edge writes stale data.
     - The same enable net, ANDed with WE.
     - logic bench, writes held through a wake-up (``logic_bench``).
   * - P3
     - serious
     - With the sense amplifiers' isolation closed in writes, the assist
       bench's dip reached 252 mV (sf_hot) and 255 mV (ff) with a 2.1 um
       Cboost, and fast transistors with the high MIM corner, which no
       sign-off corner pairs, go further.
     - The isolation stays open (WPH cuts the inverters' rails instead) and
       Cboost is a 2.0 um square.
     - ``nbl_dip`` at every corner; ``macro_dip_most`` in the pattern;
       the passive crossings gave 105.3 to 241.7 mV in single runs of
       54c40d2 (``doc/crossings.rst``).
   * - P4
     - moderate
     - An isolation pulse on a separate row line in a read right after a
       write would add a glitch to the read's split.
     - WPH comes from T1 of a write only and ends with the precharge, so a
       read sees no pulse.
     - read and pattern benches, reads right after writes
       (``wen_in_reads``, ``wen_in_pattern_reads``).
   * - P5
     - moderate
     - WE is sampled by the GCLK and by the write clock gate, so a WE that
       moves near CLK could load D_R and not WE_R, or the reverse.
     - WE needs the same setup as CE, stated in the datasheet and the
       controller's constraints (2 ns input delay).
     - the flow's setup and hold rows (``flow_setup``, ``flow_hold``).
   * - P6
     - moderate
     - Random traffic took 508.0 uW at tt; the fixed sequence changed fewer
       output-latch bits.
     - Weaker output-latch keepers, set and reset pull-ups, WPH_B pull-up
       and SAE driver.
     - ``average_power`` on random traffic.
   * - Q1
     - minor
     - The pin tables promised Q = 0 after wake-up, but at ss and 85 C two
       output latches kept a 1 through the power-on reset.
     - Q is documented as not defined until the first read after a wake-up.
     - README and datasheet pin tables, ``doc/model.rst``.
   * - P7
     - serious
     - Writing the word that a row already holds dipped the driven bitline
       291 mV at ss, 1.98 V and -40 C.
     - CVNEG, a 3.2 um MIM from VNEG to VSS.
     - rewrite bench (``rewrite_dip_*``).

Review of the divider capacitor on VNEG
---------------------------------------

Before CVNEG was built into the column, the plan of the change (a second
cap_mim_m3_1 from VNEG to VSS beside Cboost in each write driver, with the
rewrite bench's figures before and after) was reviewed by reading the
specification and that plan alone and working cases by hand and in small
decks of a stand-in column drawn from the kit's models (rows V1 to V6). The
plan then proposed a 2.6 um CVNEG.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - Typical or fast transistors with the high MIM, a pairing that no
       corner of the project makes, at 1.98 V and -40 C: the write that
       flips nothing, estimated at 252 to 261 mV with 2.6 um. A 2.8 um
       CVNEG measured 249.9 mV there with fast transistors.
     - CVNEG is a 3.2 um square: 233.7 mV there, 221.4 mV at ss with
       1.98 V and -40 C, and 94.4 mV least at ss with the low MIM, 1.62 V
       and -40 C, in a write that flips.
     - ``rewrite_dip_*`` at the project's corners; the two crossings as
       single ``signoff sim`` runs (design notes, Whole kick in writes that
       flip nothing).
   * - V2
     - moderate
     - The capm.10 lines of the kit's KLayout deck, off by default there,
       mark metal1 under a MIM, and Magic's rules have no capm.10.
     - None in this change. The lines mark the same 11 metal1 edges under
       Cboost in the column before and after CVNEG, and none under CVNEG.
     - listed in ``signoff/pending`` (``column_capm_straddle``).
   * - V3
     - lesser
     - Two MIMs side by side must keep 1.34 um from capm to unrelated metal3
       and 1.2 um from a bottom plate to other metal3, also across the edge
       to the next column.
     - The layout script keeps both inside the column. CVNEG's bottom plate
       now sets the column's right edge, so a tiled array needs 1.2 um more
       pitch; no array is drawn.
     - Magic and KLayout DRC of the column (``signoff/column.toml``).
   * - V4
     - lesser
     - The plan quoted the MIM corners from the older model (7.35 to
       11.72 fF for 2.0 um).
     - The combined model that the benches use gives 7.52 to 11.24 fF,
       quoted in the design notes.
     - none (documentation).
   * - V5
     - lesser
     - The wider column lengthens every line across the periphery, about
       1.2 to 2.4 uW at 50 MHz by estimate, against a few uW of margin.
     - None needed: the extracted column carries its own wiring.
     - ``average_power`` on the extracted column.
   * - V6
     - lesser
     - No bench writes a held word with the other rows holding the
       complement, where the deepest dip meets high nodes on the driven
       bitline. In the stand-in column, 15 such cells drooped less than
       1 mV at a 312 mV dip.
     - None.
     - none in the project (the stand-in deck).
