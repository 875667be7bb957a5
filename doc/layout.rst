Column layout
=============

The drawn core is one column: 16 bitcells on one bitline pair, the precharge,
the Tran-NBL write driver with its boost capacitor and the sense amplifier.
``layout/column.tcl`` draws it flat in Magic, and ``make layout`` runs it in
batch and writes ``build/layout/column.gds`` and ``column.mag`` in about two
seconds. The script reads every device's W and L from the leaf netlists in
``build/netlist/`` and the instances from ``spice/column.spice``, so a
retuned device only needs ``make netlists layout``. Only the left-to-right
order of each periphery leaf is typed in, in the tables at the top.

.. image:: column_layout.png

Floorplan
---------

From the bottom up come the sense amplifier, the write driver, the precharge
and bitcells 0 to 15. The column is 45.8 um wide and 71.1 um tall.

Each periphery leaf is one row of nMOS and one row of pMOS with a channel of
metal2 tracks between them. Every source, gate and drain has its own metal1
column down (or up) to the track of its net, and tracks are packed by the
left-edge rule. The pMOS sit in one n-well per supply, so the sense
amplifier's output inverters on VDD have their own well 1.27 um from the
VDDP one.

BL and BLB are metal3 straps straight over the bitcells' bitline contacts,
2.9 um apart, and the periphery lies to the right of both. The VSS strap
runs 3 um to the left of BL (VDDP 4 um) and the VDD strap 3 um to the right
of BLB. In each cell a metal2 rail passes under one bitline strap to reach
its supply. Every um of
strap costs the bitline about 0.08 fF, so the bitline straps are kept short
and alone.

Bitcell
-------

The bitcell is drawn by hand under the ordinary logic rules and is 3.0 um
tall. One n-diffusion strip carries BL, the access device, Q, the pull-down,
VSS, the other pull-down, QB, the other access device and BLB. The p strip
above it shares the two vertical gate lines. Q reaches the right gate line in
li and QB reaches the left one in metal1, so the two cross without meeting.
The word line is two poly contacts joined in metal1 below the n strip. Odd
rows are mirrored, so two rows share one n-well, and every cell has its own
substrate and well tap.

Sense amplifier matching
------------------------

The isolation pair, the latch pMOS pair and the latch nMOS pair are placed
mirrored about the tail device (``MISO MLP MLN MTAIL MLNB MLPB MISOB``), and
each device right of the tail is drawn with source and drain swapped. The
reset and set paths follow to the right (``MRSTP MRSTN MRST1 MRST2 MSETN
MSETP MSET2 MSET1``). The set inverter's gates end the SLB track, so it is
placed next to the reset path and not at the far end, where it left SLB at
9.9 fF against 9.1 fF on SL. The latch nodes now come to 9.1 fF (SL) and
9.2 fF (SLB) of wiring. SL shares the channel with the BLB track and takes
1.1 fF of it, against 0.2 fF from BL.

The output latch is not balanced: SA_OUT carries 8.0 fF and SA_OUTB 4.9 fF.
It is set and reset by full-swing pulses after the decision, so the
difference only shifts its delay.

Integration
-----------

===============  ==============================================================
Item             Value
===============  ==============================================================
cell             ``column``
layout           ``build/layout/column.gds`` (no ``mag_path`` needed)
schematic        ``build/netlist/column_lvs.spice`` (``make layout`` writes it)
ports            WL0..WL15 PCH_B D_R WEN BOOST_B SAE SLEEP Q_SA VDDP VDD VSS
labelled nets    every port, BL, BLB, Q0..Q15, QB0..QB15, SA_OUT, SA_OUTB
inner nets       leaf nets as ``xwrite_driver_vneg``, ``xsense_amp_sl`` and so on
===============  ==============================================================

``signoff extract signoff/column.toml column`` writes the flat netlist
``build/extracted/column.spice``. A bench probes the labelled nets as before
(``v(xcolumn.q15)``, ``v(xcolumn.blb)``), and a leaf's inner net through its
flat name (``v(xcolumn.xwrite_driver_vneg)``).

Extracted figures
-----------------

Capacitances are Magic's, C only, as ``signoff extract`` gives them. The
bitline figure is all wiring capacitance of that net to every other net. The
junctions come on top through the devices' AD and AS, which are larger than
the schematic's because each source and drain contact sits 0.45 um from its
gate.

==============================  ===========
Figure                          Value
==============================  ===========
BL wiring                       16.1 fF
BLB wiring                      17.4 fF
VNEG wiring                     4.4 fF
PLATE wiring                    3.4 fF
all wiring (column.wiring_fF)   193.1 fF
area (column.area_um2)          3254 um2
==============================  ===========

The dip below comes from ``benches/assist.sp`` run on the extracted column
with ``signoff sim``, and from the schematic column, which no longer carries
the 8 fF wire estimates. Cboost is a 1.58 um square, sized on the extracted
column (see the design notes).

=========  ==============  ==================
Corner     Extracted (mV)  Schematic (mV)
=========  ==============  ==================
tt         161.1           281.3
ss         156.2           269.6
ff         143.3           279.3
fs_cold    117.9           207.8
sf_hot     211.3           359.0
=========  ==============  ==================

The extracted dip sits 37.9 mV above the lower limit at fs_cold and 38.7 mV
below the upper one at sf_hot. Without its wiring the column would exceed
250 mV, so the ``nbl_dip`` row of ``signoff/bogsel.toml`` fails at four
corners while it still simulates the schematic column. It must move to the
extracted column, as ``signoff/column.toml`` already does for its own row.

The write bench (``benches/write.sp``) on the extracted column writes the
selected cell and flips no other cell at fs_cold, ff and sf_hot, one nominal
run each.

The row of ``signoff/column.toml`` runs ``benches/column_alone.sp``: the
column alone writes a 1 into row 15 with the boost, reads row 15 back and
then reads row 0, which holds 0. ``bit_errors`` counts a failed write or a
wrong read and must be 0. The bench also prints the dip (119.0 to 212.7 mV
over the corners) and the split at SAE 0.25 ns after the word line (521 mV at
fs_cold, 1102 mV at ff).
