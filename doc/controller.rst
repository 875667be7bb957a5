Controller
==========

The controller (``rtl/bogsel_ctrl.sv``) is the synchronous front of the
macro. It sits on VDD in sky130_fd_sc_hd cells, decides before each CLK
rising edge whether that edge starts an access, passes accepted edges to the
core as GCLK, keeps the power-down state and drives the header, READY and the
isolation of Q. Yosys maps it onto the kit's cells (``make synth``), and the
whole-macro benches simulate that netlist as the kit's transistors.

Signals
-------

======================  ===========  ==============================================================
Signal                  Kind         Function
======================  ===========  ==============================================================
``vddp_ok_s``           dfrtn        VDDP_OK taken on CLK falling, cleared while HDR_B is high
``SLEEP``               dfxtp        set by PD at CLK rising, cleared at the first rising edge
                                     that finds PD low and ``vddp_ok_s`` high
``awake``               gate         ``~SLEEP | vddp_ok_s``, the access condition and the
                                     active-low reset of the input registers
``enable``              gate         ``CE & ~PD & awake``, latched by the clock gate while CLK is low
``GCLK``                dlclkp_2     CLK passed on accepted edges only
``gclk_write``          dlclkp_1     CLK passed on accepted writes only (``enable & WE``)
``A_R``, ``WE_R``,      dfrtp        request loaded on GCLK, cleared while ``awake`` is low
``WEB_R``
``D_R``                 dfrtp        write data loaded on ``gclk_write``, cleared while
                                     ``awake`` is low
``TOGGLE``              dfrtp        flips on GCLK, cleared while ``awake`` is low
``HDR_B``               gate         ``SLEEP & PD``, high turns the VDDP header off
``READY``               gate         ``~SLEEP``
``Q``                   inputiso0p   Q_SA forced to 0 while SLEEP is high
======================  ===========  ==============================================================

The synthesised netlist has 52 cells (827 um2 at tt): 23 dfrtp_1, one dfrtn_1,
one dfxtp_1, the dlclkp_2 and dlclkp_1 clock gates, 16 lpflow_inputiso0p_1 and
nine small gates.

Operation
---------

While the macro is awake, ``enable`` follows CE and PD during the low phase
of CLK, and the dlclkp latch holds it through the high phase. An edge with CE
high and PD low gives a GCLK pulse, which loads A_R, WE_R and WEB_R, flips
TOGGLE and starts the timing chain; with WE high it also gives a pulse on
``gclk_write``, which loads D_R. A read leaves D_R at the last written data,
which the write drivers ignore while WEN is low, and saves the sixteen data
registers' clock and their master latches' following of D. An idle edge (CE
low) gives neither, so the input registers keep the last request and the core
does nothing whatever A, D and WE carry. Q holds the last read through every
idle edge and write.

TOGGLE is a register of the same cell and clock as A_R and WE_R, so the
timing chain can wait for the registers' real clock-to-output delay: it runs
TOGGLE through a replica of one predecoder path and starts its delay line
only once that has moved. WEB_R holds the inverse of WE, and the chain also
waits until WE_R and WEB_R differ, so a write register slower than TOGGLE
(one was 3.5 ns slower at 1.05 V with mismatch) delays the access instead of
leaving READ stale. WE reaches the write clock gate's latch, which closes at
CLK rising, and the registers behind GCLK, so it needs the same setup to CLK
as CE.

Power-down and wake-up
----------------------

A CLK rising edge that finds PD high sets SLEEP and gives no GCLK. READY
falls, the isolation cells force Q to 0, and because PD is still high HDR_B
rises and the header turns off. HDR_B also clears ``vddp_ok_s`` at once, so a
clock that stops during power-down cannot leave a stale 1 behind.

PD falling turns the header on at once through HDR_B, without a clock. The
rail-good detector raises VDDP_OK once VDDP has recovered, the next CLK
falling edge takes it into ``vddp_ok_s``, and the rising edge after that
clears SLEEP and, with CE high, gives the first GCLK of the wake. That edge
serves the request presented at it, and READY rises just after it. A user
holds its request from PD falling until it sees READY high. For example, at
100 MHz with PD falling 1 ns after a rising edge and VDDP_OK 2.5 ns later, the
falling edge 5 ns after the rising edge takes VDDP_OK and the next rising
edge serves the request.

VDDP_OK is asynchronous and never reaches the clock-gate enable directly. A
change at the closing edge of the dlclkp latch could otherwise give a runt
GCLK, and an enable that opens before SLEEP falls would start an access into
the word-line clamps.

Reset
-----

PD held high for two CLK edges from power-on is the reset. The first edge
sets SLEEP, HDR_B rises with it and clears ``vddp_ok_s``, and ``awake`` falls
and clears A_R, D_R, WE_R, WEB_R and TOGGLE, so every output of the controller
is known from then on. The timing chain is at rest then, so TOGGLE's clear
only moves the chain's copy of TOGGLE_PD.

The input registers are released when ``vddp_ok_s`` rises on a CLK falling
edge, half a cycle before the edge that serves the first request of a wake.
A reset released by SLEEP would still hold them at that edge, and the first
access would go to word 0. The recovery time of dfrtp_1 in the kit's ss
Liberty (n40C, 1.60 V) is at most 1.5 ns over its whole slew range, well
inside the 5 ns half cycle at 100 MHz. ``awake`` stays high while the macro is awake, whatever
VDDP_OK does, so the reset never acts on a running access.

On transistors
--------------

After the reset was added, the resynthesised netlist ran in three whole-macro
benches, each a single ``signoff sim`` run. Every row they judge was printed
as met on the schematic, except the 3 ns stretch access time at ss, which was
missed as before:

=========================  ======  ==========================================================
Bench                      Corner  Result
=========================  ======  ==========================================================
pattern                    tt      0 bit errors, write word line 1.968 ns, t_access 2.249 ns
wake                       ss      0 wake errors, 0 READY errors, t_wake 14.27 ns
read                       ss      0 bit errors, t_access 3.591 ns, A_R 1.220 ns after CLK
=========================  ======  ==========================================================

Logic bench
-----------

The bench ``logic`` (``scripts/logic.tcl``) compiles ``benches/logic_tb.sv``
around the macro model (``model/bogsel_model.sv``, which contains this RTL and
the real-number core model) in Icarus with the kit's functional cell models
and unit delays. It runs the testbench twice, once with a write request on
the bus through the reset and once with CE low, and prints the sums of
``failures`` and ``reset_unknowns``. A run that stops before the end of its
sequence, a missing tool or a log that cannot be read prints no figure and
exits non-zero.

The testbench owns CLK at 100 MHz. Requests change 3 ns after a rising edge,
and Q and READY are taken 0.5 ns before each rising edge. It checks:

- after the reset, each of Q, READY, GCLK, A_R, D_R, WE_R, WEB_R, TOGGLE,
  SLEEP and HDR_B at 3 ns and 7.5 ns after the second edge, each counted
  once in ``reset_unknowns`` if any bit is unknown at either time
- writes and back-to-back reads of every word, in several orders and with
  several data patterns, and alternating reads and writes
- idle edges with other A, D and WE on the bus, after a read and after a
  write: no GCLK, input registers unchanged, Q held, every word unchanged
- PD entry at the edge right after a write, with a write request on the bus
  that must not be served
- wake-up with PD falling 3.5, 4.9, 5.1, 7.0, 9.6, 10.4 and 12.0 ns after a
  rising edge, after a short power-down (VDDP_OK stays high) and after 3 us
  (VDDP below the detector threshold), with a read or a write held from PD
  falling
- CLK stopped low for 3 us during power-down with PD falling 0.5 ns, 3 ns or
  200 ns before it starts again, and CLK stopped high
- READY low from the edge after PD is taken, low at every edge before the one
  that serves the first read of a wake, and high at the edge after it, with Q
  at 0 until that read
- the data written before each power-down read back unchanged after it, and
  every word read once more at the end
- at all times after the reset, Q and READY never unknown, no GCLK reaching
  the core while SLEEP is high or VDDP_OK low, and the header never off while
  the macro is awake

Results
-------

``signoff sim signoff/bogsel.toml logic --corner tt`` gave ``failures = 1262``
and ``reset_unknowns = 0`` with the model as it stands. Every failure comes
from the core model's write, whose condition ``!$isunknown({row, data})``
Icarus 13 evaluates as unknown in this testbench although neither part holds
an unknown bit, so no write reaches the array and every later read is
unknown. With that condition written as two calls,
``!($isunknown(row) || $isunknown(data))``, in a copy of the core model, the
same bench gave 1133 checks in each run and ``failures = 0``. The testbench
itself takes the reduction XOR in place of ``$isunknown`` for the same
reason.

On that copy, the controller RTL before the reset left A_R, D_R and WE_R
unknown (``reset_unknowns = 3`` in each run). A reset released by SLEEP
failed 26 checks in one run, the first read of every wake going to word 0. The
synthesised netlist in place of the RTL, with 0.1 ns unit delays, passed
every check. With 1 ns unit delays the registers load after the model's
0.36 ns clock-gate delay, so that run is not a test of the netlist.

The planted fault ``ctrl_vddp_ok_unsynchronised`` feeds VDDP_OK straight into
the clock-gate enable. On the copy it failed 36 checks in each run: GCLK
reached the core with SLEEP high at the wake-ups with a held request, and Q
was unknown after them. Two other slips were tried and caught the same way
without being planted: HDR_B taken from PD alone (27 checks, header off
while awake) and ``vddp_ok_s`` without its clear (3 checks, an access with
VDDP_OK low when CLK starts again 0.5 ns after PD falls).
