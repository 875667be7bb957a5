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
reset and set paths follow to the right, mirrored about their own centre.
The two latch nodes come to 9.1 fF (SL) and 9.9 fF (SLB) of wiring.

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
VNEG wiring                     4.3 fF
all wiring (column.wiring_fF)   192.4 fF
area (column.area_um2)          3254 um2
==============================  ===========

The dip below comes from ``benches/assist.sp`` run on the extracted column
with ``signoff sim``, and from the schematic column, which no longer carries
the 8 fF wire estimates.

=========  ==============  ==================
Corner     Extracted (mV)  Schematic (mV)
=========  ==============  ==================
tt         101.1
ss         100.6
ff         81.5
fs_cold    71.2            131.9
sf_hot     136.9           254.3
=========  ==============  ==================

At fs_cold the extracted dip misses the specification's 80 mV, and ff is
within 1.5 mV of it. See the design notes for the cause and the fix.

The row of ``signoff/column.toml`` runs ``benches/column_alone.sp``: the
column alone writes a 1 into row 15 with the boost, reads row 15 back and
then reads row 0, which holds 0. ``bit_errors`` counts a failed write or a
wrong read and must be 0. The bench also prints the dip (72.2 to 138.4 mV
over the corners) and the split at SAE 0.25 ns after the word line (518 mV at
fs_cold, 1095 mV at ff).
