Design review findings
======================

The plan was reviewed twice before design work, by reading the specification
and the plan and working concrete cases by hand (rows R, N and S). The first
transistor version was then reviewed from a clean-clone CI run, its netlists,
benches and waveforms (rows B, C and P), and the drawn column added rows X.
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
     - wake bench, last event: 20 us with CLK stopped low, then PD falling
       0.5 ns before the first rising edge (``wake_up``).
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
