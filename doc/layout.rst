Column layout
=============

The drawn core is one column: 16 bitcells on one bitline pair, the precharge,
the Tran-NBL write driver with its boost capacitor and the sense amplifier.
``layout/column.tcl`` draws it flat in Magic, and ``make layout`` runs it in
batch and writes ``build/layout/column.gds`` and ``column.mag`` in about two
seconds. The script reads every device's W and L from the leaf netlists in
``build/netlist/`` and the instances from ``spice/column.spice``, so a
retuned device only needs ``make netlists layout``. Only the order of each
periphery leaf is typed in, in the tables at the top, with a few offsets
(``to:p:X``) that line a pMOS up over the nMOS that shares its nets.

.. image:: column_layout.png

Floorplan
---------

From the bottom up come the sense amplifier, the write driver, the precharge
and bitcells 0 to 15. The column is 22.5 um wide and 90.4 um tall, and the
periphery's devices take about 11 um of that width. It grew from 19.4 um wide
when the write driver gained CVNEG beside Cboost, and from 17.9 by 83.7 um when the
write driver gained its boost inverters and wider select devices and the
sense amplifier its wider set path and WEN foot, and shrank from 97.4 um
tall when the footer inverter went and the select devices narrowed. It grew
from 89.9 um when the sense amplifier's inverter that now takes WPH widened
its PMOS from 0.42 to 2 um; WEN no longer reaches the sense amplifier, so
its metal3 strap there went. When every leaf was one row of
interleaved devices the column was 45.8 um by 71.1 um.

Each leaf is drawn as one or two groups stacked on top of each other, and
each group is one row of nMOS and one row of pMOS with a channel of metal2
tracks between them. The two rows are placed independently over the same x
range. The order puts a pMOS over the nMOS that shares its gate and drain (an
inverter, the latch halves), so those nets run straight across the channel.
Neighbours in a row that meet on the same net share one diffusion column, so
for example the reset path, the output latch and the set path of the sense
amplifier are one n strip of 15 columns.

============  ==============================================  =======================================
Leaf          Lower group                                     Upper group
============  ==============================================  =======================================
sense amp     set and reset paths, output latch, Q_SA buffer  latch, isolation pair, tail, inverters
write driver  SEL and SELB gates, D_R inverter                bitline pull-downs, foot, boost, MIMs
precharge     all three devices
============  ==============================================  =======================================

Every source, gate and drain has its own metal1 column to the track of its
net, on a 0.5 um track pitch. Where a p column sits within 0.405 um of an n
column of another net, the p net must take the higher track, or the two
metal1 columns would meet. Tracks are packed by the left-edge rule under that
order. If the order has a cycle, the script stops and names the nets, and the
fix is a different device order or offset. Two columns of the same net that
nearly line up get a short metal1 bridge on their track.

A net used in both groups of a leaf (RESET, SET, SAE, SEL, SELB) is joined by
a vertical metal3 strap near the mean x of its columns, at least 0.7 um from
the next strap. The straps keep clear of the supply and bitline straps and of
the MIMs. Cboost (PLATE to VNEG) and CVNEG (VNEG to VSS) are metal3 and
metal4 only, so they sit side by side over the write driver's upper rows,
right of the VDD strap, where the VNEG, PLATE and VSS tracks reach them in
about 2 um. CVNEG's top-plate island keeps 1.2 um from Cboost's bottom plate
(capm.2b) and 1.34 um from its capm (capm.11). CVNEG's bottom plate now sets
the column's right edge, so an array of abutted columns would need 1.2 um
more pitch for capm.2b; no array is drawn. The pMOS sit in one n-well per supply, so the Q_SA buffer
on VDD has its own well 1.27 um from the VDDP one.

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

The latch is one n strip (``MLN`` mirrored, ``MLNB``) with TAIL in its
middle, under two p strips that mirror each other about the gap between BL
and BLB: ``MRSTP MLP MISO`` on the left and ``MISOB MLPB MSETP`` on the
right. So SL and SLB each see one isolation device, one latch pMOS, one
latch nMOS and one inverter gate of the same shape. ``MRSTN`` and ``MTAIL``
share a diffusion to the left of the latch and ``MSETN`` sits to its right.
SL and SLB carry 6.7 fF and 6.4 fF of wiring. Most of the difference is
TAIL, which couples 0.9 fF into SL and 0.5 fF into SLB, because ``MTAIL``
sits on the SL side.

SA_OUT carries 5.7 fF and SA_OUTB 2.9 fF, because SA_OUT also drives the
Q_SA buffer and the sleep clamp. The output latch is set and reset by
full-swing pulses after the decision, so the difference only shifts its
delay.

Integration
-----------

===============  ==============================================================
Item             Value
===============  ==============================================================
cell             ``column``
layout           ``build/layout/column.gds`` (no ``mag_path`` needed)
schematic        ``build/netlist/column_lvs.spice`` (``make layout`` writes it)
ports            WL0..WL15 PCH_B D_R WEN BOOST_B SAE WPH SLEEP Q_SA VDDP VDD VSS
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
BL wiring                       17.6 fF
BLB wiring                      17.0 fF
VNEG wiring                     7.1 fF
PLATE wiring                    3.7 fF
all wiring                      173.3 fF
==============================  ===========

These are the sums of the wiring capacitors of each net in the column's
extracted netlist as ``signoff sim`` ran it for the layout of commit 55bc563
(Cboost a 2.0 um square, CVNEG a 3.2 um one; a script not kept summed them,
and gave 17.6, 17.0, 4.0, 3.4 and 170.5 fF on the layout of ac8d876). The periphery table below
is from the column as first compacted (17.9 by 83.7 um) and was not measured
again.

The periphery nets, with the wiring of the earlier one-row layout for
comparison (fF to every other net):

=========  =======  =======
Net        One row  Groups
=========  =======  =======
SL         9.1      6.7
SLB        9.2      6.4
SA_OUT     8.0      5.7
SA_OUTB    4.9      2.9
TAIL       4.8      2.6
SAE        8.6      7.0
SEL        8.1      4.3
SELB       7.5      5.3
SEL_N      4.9      4.6
SELB_N     5.3      4.8
VNEG       4.4      3.8
PLATE_N    4.3      3.0
D_R        7.5      3.3
D_RB       4.7      3.2
WEN        6.9      3.9
BOOST_B    5.3      2.2
=========  =======  =======

The dips below come from the clean-clone CI run of commit 55bc563 on the
extracted column, with Cboost a 2.0 um square and CVNEG a 3.2 um one. The
assist bench writes a cell that flips (``nbl_dip``, the side nearer a
bound). The rewrite bench writes data 1 and 0 into row 0 once onto the
complement and once onto the data itself, with the other 15 rows holding
the data, and gives the least and the most of its four writes.

======================  ===========  ==============  =============
Condition               Assist (mV)  Rewrite, least  Rewrite, most
======================  ===========  ==============  =============
tt                      138.5        138.7           191.7
ss                      131.8        131.4           178.1
ff                      124.4        127.1           159.9
fs_cold                 140.7        142.9           166.2
sf_hot                  127.1        129.2           211.7
tt, 1.98 V, -40 C                    137.8           206.3
tt, 1.98 V, 85 C                     127.7           178.9
ss, 1.98 V, -40 C                    150.4           221.4
ss, 1.98 V, 85 C                     141.4           208.6
======================  ===========  ==============  =============

The deepest write, one that flips nothing at ss with 1.98 V and -40 C, sits
28.6 mV below the upper limit, and the shallowest, a write that flips at
ff, 44.4 mV above the lower one. Without CVNEG the same column dipped
291.0 mV at ss with 1.98 V and -40 C (design notes, Whole kick in writes
that flip nothing).

The write bench (``benches/write.sp``) on the extracted column writes the
selected cell and flips no other cell at fs_cold, ff and sf_hot, one nominal
run each.

The row of ``signoff/column.toml`` runs ``benches/column_alone.sp``: the
column alone writes a 1 into row 15 with the boost, reads row 15 back and
then reads row 0, which holds 0. ``bit_errors`` counts a failed write or a
wrong read and must be 0. The bench also prints the dip (142.2 to 210.6 mV
over the corners) and the split at SAE 0.25 ns after the word line (512 mV at
fs_cold, 1064 mV at ff), in the clean-clone CI run of 55bc563.
