Controller through the stock flow
=================================

The controller (``rtl/bogsel_ctrl.sv``) is small enough to place and route in
about a minute, so we run it through the stock OpenROAD-flow-scripts flow on
sky130hd to show that the logic closes timing and routes cleanly. The macro
itself does not use this layout. Its benches simulate the netlist from
``syn/`` as the kit's standard-cell transistors, and this run only proves
that the same RTL is a sound block.

``tclsh scripts/flow.tcl`` (or ``make flow``) calls the flow's own Makefile
in ``$FLOW_HOME`` with ``flow/config.mk`` as the design configuration and
``build/flow`` as its work folder, which it empties first. The flow reads
whatever RTL is in ``rtl/`` with Yosys's built-in slang reader, then runs
floorplan, placement, clock tree, global and detailed routing, and the final
extraction and reports. The script then reads three of the flow's outputs
and prints the figures of the ``flow`` bench:

===============  ====================================================  ================================
Figure           Taken from                                            Rule
===============  ====================================================  ================================
setup_slack_ns   ``6_corner_slack.rpt``, written by our final hook     worst of slow and fast
hold_slack_ns    ``6_corner_slack.rpt``                                worst of slow and fast
violations       ``5_2_route.log``                                     last DRC count plus last
                                                                       antenna net count
===============  ====================================================  ================================

The script also checks that ``6_final.sdc`` still carries the 5% derate.
It exits non-zero and prints no figure when the flow stops, when any of the
three files is missing, or when a line it needs is absent or unreadable. An
untimed check (slack beyond 1000 ns) and a missing corner fail as well.
``tests/test_flow.tcl`` tests this reading on short excerpts in
``tests/cases/flow_*``.

Settings
--------

=======================  ============================================  ==================================================
Setting                  Value                                         Reason
=======================  ============================================  ==================================================
CORNERS                  slow fast                                     the stock flow repairs one corner unless given two
SLOW_LIB_FILES           ``sky130_fd_sc_hd__ss_n40C_1v60.lib``         the ss corner of the macro (1.62 V, -40 C)
FAST_LIB_FILES           ``sky130_fd_sc_hd__ff_n40C_1v95.lib``         the kit's fastest library at the top of the supply
HOLD_SLACK_MARGIN        0.1 ns                                        hold is repaired with some margin
CTS_ARGS                 stock arguments plus ``-no_insertion_delay``  see below
DIE_AREA, CORE_AREA      90 by 90 um, core 70 by 70 um                 room for 81 pins around the edge
PLACE_DENSITY            0.5
SYNTH_HDL_FRONTEND       slang
POST_FINAL_REPORT_TCL    ``flow/corner_slack.tcl``                     slack of each corner after extraction
=======================  ============================================  ==================================================

The constraints in ``flow/bogsel_ctrl.sdc`` use a 10 ns clock, the macro's
100 MHz, with 0.1 ns of uncertainty. Every input except CLK gets 2 ns of
input delay behind a ``buf_2`` driver, and every output except GCLK gets 2 ns
of output delay and 20 fF of load. GCLK is the forwarded clock of the timing
chain and has no data check. VDDP_OK comes from the rail-good detector with
no relation to CLK, so it is a false path up to its synchroniser. The
synchroniser samples on the falling edge, so the path from it to the clock
gate's enable is a half-cycle path (5 ns), and it is timed as such. The
derate is ``set_timing_derate -early 0.95`` and ``-late 1.05``, on cell and net
delays at both corners.

The clock gate (``dlclkp_1``) and the sixteen ``lpflow_inputiso0p_1``
isolation cells are instantiated by name in the RTL, so synthesis keeps them
although the platform lists the lpflow cells as "don't use". All seventeen
are still in the routed netlist (``6_final.v``).

Clock tree
~~~~~~~~~~

By default the tree builder balances the registers behind the clock gate
(A_R, D_R, WE_R) against those on CLK itself (SLEEP and the VDDP_OK
synchroniser). In our first run it put six ``clkbuf_16`` delay buffers ahead
of SLEEP and the synchroniser to match the delay of the gate. That pushes
out the launch of the enable's half-cycle path, and the setup slack at the
slow corner fell to 0.52 ns. The two groups exchange no data, so we pass
``-no_insertion_delay`` and keep the flow's other tree arguments.

The flow also puts a buffer on every port (``clkdlybuf4s15_1`` in our run).
We left that as it is.

Results
-------

The figures below are from ``signoff sim signoff/bogsel.toml flow --corner
tt`` on the RTL of commit b84ff8a (before the reset of A_R, D_R and WE_R),
and match the two runs of ``make flow`` made on the same tree. Setup here
includes the recovery and gating checks.

===================================  ==========================
Figure                               Value
===================================  ==========================
setup slack, worst (slow)            2.871 ns
setup slack, fast                    3.022 ns
hold slack, worst (fast)             0.302 ns
hold slack, slow                     1.034 ns
routing DRC violations               0
antenna violations                   0
standard cells (without fill, taps)  137
CPU time                             76 to 83 s
===================================  ==========================

The worst setup path is the half-cycle path from the VDDP_OK synchroniser to
the clock gate's enable at the slow corner. At the fast corner the worst is
the recovery of the synchroniser's clear from PD. The worst hold path is
SLEEP's own feedback at the fast corner. Detailed routing ends clean after
its second iteration.

We also ran the flow once on a copy of the RTL with an asynchronous reset from
PD on A_R, D_R and WE_R (21 ``dfrtp_1``), with the same settings. It gave
3.026 ns of setup slack, 0.335 ns of hold slack and no violations, in 105 s
of CPU time.

.. image:: ctrl_layout.png

``make doc/ctrl_layout.png`` redraws the picture with KLayout from the
routed GDS (``scripts/layout_png.py``).
