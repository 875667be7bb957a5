Real-number model
=================

The behavioural model of Bogsel is a SystemVerilog model with real-valued
timing and levels. ``model/bogsel_model.sv`` has the pins of the macro and
holds the controller RTL (``rtl/bogsel_ctrl.sv``) around the core model
``model/bogsel_core_model.sv``. The core model covers the timing chain, the
decoder, the array, the column periphery and the VDDP header with its
rail-good detector. Each GCLK rising edge runs one access, timed by real
parameters that the model bench takes from block decks at each corner.

Equations
---------

A read of row ``r`` that starts at a CLK rising edge gives Q after

.. math::

   t_{access} = T_{GCLK} + T_{SAE} + T_{Q\_SA} + T_Q

where :math:`T_{GCLK}` is CLK to GCLK through the clock gate,
:math:`T_{SAE}` is GCLK to SAE, :math:`T_{Q\_SA}` is SAE to Q_SA in the
sense amplifier and its output latch, and :math:`T_Q` is Q_SA to Q through
the isolation cell into its load. Every time is taken at half the supply.

The bitline split at SAE is the cell current over the bitline capacitance,
for the time that the word line has been on:

.. math::

   V_{split} = \frac{I_{cell} \, (T_{SAE} - T_{WL})}{C_{BL}} \cdot \frac{V_{DDP}}{V_{DD}}

A split under ``SPLIT_MIN_MV`` (six sigma of sense-amplifier offset) makes
the read give X. We hold :math:`C_{BL}` at the full-swing capacitance of the
extracted bitline (27.6 fF) and take :math:`I_{cell}` from the split that the
column block gives at the chain's own WL-to-SAE time, so the split is exact
at that time at every corner.

A write loads the cell :math:`T_{WL,write} + T_{flip}` after GCLK, and records
the Tran-NBL dip of the driven bitline, scaled by :math:`V_{DDP}/V_{DD}`.
That dip is the assist bench's, a write that flips the cell. A write of the
word that the row already holds dips deeper (the rewrite bench, up to
191.7 mV at tt in the clean-clone CI run of 55bc563); the model records the
same dip for both.

VDDP rises through the header and decays without it as first-order
exponentials:

.. math::

   V_{DDP}(t) = V_{DD} - (V_{DD} - V_0)\, e^{-t/\tau_{on}}, \qquad
   V_{DDP}(t) = V_0\, e^{-t/\tau_{off}}

VDDP_OK rises :math:`T_{detect}` after VDDP passes ``VDDP_OK_V`` and falls as
soon as VDDP drops below it. An access with VDDP below the threshold, or
with SLEEP high, before ``T_ACCESS_END_NS`` leaves X in Q_SA or in the row
written, so a controller fault shows up as X.

The model clears Q_SA when SLEEP rises, so it gives 0 on Q after a wake-up
until the first read. The circuit's output latches can keep earlier data
through a power-down, so Q before the first read after a wake-up is not to
be relied on.

Parameters
----------

The model bench writes every parameter of a corner into ``model_params.txt``
of its run folder and passes them to Icarus. The defaults in the model are
the tt values of the clean-clone CI run of 55bc563, given below, with the
controller's cells as their layouts extract.

===================  =================================  ===============  ==========
Parameter            Meaning                            Block deck       tt
===================  =================================  ===============  ==========
T_GCLK_NS            CLK to GCLK                        chain            0.223 ns
T_WL_NS              GCLK to read word line             chain            1.071 ns
T_SAE_NS             GCLK to SAE                        chain            1.232 ns
T_WL_WRITE_START_NS  GCLK to write word line            chain            2.258 ns
T_WL_WRITE_NS        write word-line pulse              chain            1.323 ns
T_ACCESS_END_NS      GCLK to the end of SAE or write    chain            3.582 ns
T_Q_SA_NS            SAE to Q_SA, slower edge           column           0.537 ns
I_CELL_UA            read current (split, C_BL)         column           82.2 uA
T_FLIP_NS            write word line to cell trip       column           0.098 ns
T_Q_NS               Q_SA to Q, slower edge             output           0.149 ns
NBL_DIP_MV           Tran-NBL dip                       assist           138.5 mV
TAU_ON_NS            VDDP rise, 10 to 90% over ln 9     wake             0.115 ns
VDDP_OK_V            rail-good threshold (see below)    wake             1.796 V
T_DETECT_NS          detector trip to VDDP_OK           wake             0.107 ns
TAU_OFF_US           VDDP decay over 990 ns             wake             219 us
C_BL_FF              bitline capacitance                fixed            27.6 fF
SPLIT_MIN_MV         six sigma of offset                fixed            60 mV
===================  =================================  ===============  ==========

``VDDP_OK_V`` is the level at which the exponential rise above, from the
level that the wake block starts at, reaches the time at which the
detector's first stage trips in that block. The real rise is not exactly
exponential near the top, so this threshold is the one that gives the
block's wake-up delay, not a voltage that can be probed.

Model bench
-----------

``scripts/model_bench.tcl`` is the command of the ``model`` bench in
``signoff/bogsel.toml``, which signoff runs once at each corner. It builds
each block deck from ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` (with the
extracted column and the kit's standard cells as their layouts extract), and
fails where a deck needs a kit cell that the run does not give. It drops any include of
ours that defines a cell of the run, so that the run's cells stand in for
it. The decks are in ``benches/model/``:

- ``column.sp``: the extracted column alone, with an assisted write of row 15
  and reads of rows 15 and 0, its pins driven straight from sources. The
  first run, at typical read timing, gives the charge of each pin's edge,
  which is the column's load on the periphery. The second run uses the
  chain's read timing and gives the split, SAE to Q_SA and the trip time.
- ``chain.sp``: the whole macro with each column replaced by its measured pin
  loads, through the reset and wake-up cycles, reads of rows 0 and 15 and a
  write of row 7. It gives CLK to GCLK, GCLK to WL and SAE, their rise
  times and the write word-line pulse.
- ``output.sp``: Q_SA through the isolation cell into an inverter, with the
  Q_SA edges of the column block.
- ``benches/assist.sp``, the assist bench's own deck and measure
  (``scripts/nbl_dip.tcl 80 250``).
- ``wake.sp``: the header and detector on the whole core (16 extracted
  columns), from VDDP at ground to on, then 1 us off.
- ``read.sp``: a short whole-macro read on the extracted column
  (``benches/model/read.vec``: the reset and wake-up cycles of the read
  bench, a read of row 0, then the timed read of row 15 with the opposite
  data in the other rows).

The model then runs in Icarus (``benches/model/read_tb.sv``) on the same
cycles, followed by a wake-up after 1 us of power-down, and writes its pins
as a waveform table. ``scripts/check_q.tcl`` gives the access time of the
row 15 read from both the model and ngspice waveforms (CLK rising to the
last Q bit at half the supply, with every bit checked at its strobe), and
``scripts/wake.tcl`` gives the model's wake-up time. The table holds
levels only, so an unknown Q would have read as 0 there and passed where a 0
was expected. The testbench therefore counts the samples after the reset
with Q or READY unknown, and the bench fails unless there are none
(``tests/test_model_tb.tcl`` starves the sense amplifier to show the count).
The bench prints:

=====================  =====================================================
Figure                 Meaning
=====================  =====================================================
access_error_pct       abs(model - transistors) / transistors, in %
t_access_model_ns      access time of the model
t_access_spice_ns      access time of the short whole-macro read
nbl_dip_mv             the model's dip parameter, from the assist block
t_wake_ns              the model's PD falling to the first correct read
=====================  =====================================================

Any ngspice error, a missing or garbled figure, or a bit read wrong by
either the model or the transistors makes the bench exit non-zero.

Results
-------

The model bench's runs in the clean-clone CI run of 55bc563, with the
extracted column, the controller's cells as their layouts extract and the
other blocks on their schematics (the CPU time from the times each run
folder was written):

=========  ==========  ============  =========  ========  =========  ======
Corner     Model (ns)  ngspice (ns)  Error (%)  Dip (mV)  Wake (ns)  CPU s
=========  ==========  ============  =========  ========  =========  ======
tt         2.141       2.131         0.46       138.5     12.64      385
ss         3.562       3.496         1.89       131.8     14.06      364
ff         1.566       1.581         0.97       124.4     12.07      320
fs_cold    2.642       2.641         0.03       140.7     13.14      398
sf_hot     1.862       1.846         0.86       127.1     12.36      375
=========  ==========  ============  =========  ========  =========  ======

About half of each run is the short whole-macro read, and most of the rest
is the chain block (the controller's standard cells with their extracted
wiring) and the wake block (the whole core). The ngspice access times come
within 85 ps of ``t_access_ns`` of the read bench (2.191 ns at tt, 3.580 ns
at ss and 2.717 ns at fs_cold in the same run), which times every read of a
longer sequence. The model is within 66 ps of the transistors at every
corner, slower except at ff. It gives every bit the slower edge of Q_SA and
of Q, and its chain times come from a deck in which each column is a lumped
load.

The dip equals ``nbl_dip_mv`` of the assist bench at each corner, as the
same deck and measure are used. The model's wake-up time is 12.1 to 14.1 ns
against 16.8 to 18.9 ns for the transistors in the wake bench. VDDP barely
decays in the model's 1 us of power-down (the decay time constant is 2.4 us
at ff, 38 us at sf_hot and 219 to 944 us at the other corners), so the
model's wake-up is set mostly by the clock edges. It is printed for
reference and has no row.
