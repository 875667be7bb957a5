Read path
=========

A read starts at the CLK rising edge. The clock gate passes it as GCLK, the
address registers load A_R, and the predecoder and the row NAND3 select one
word line. The timing chain raises WLEN for a read at T1, which fires once
the chain's replica of one address bit's predecoder path has moved and WE_R
and WEB_R differ, so that WLEN rises 0.18 (ff) to 0.38 ns (ss) after the
last predecoder output (below). The 16 cells of the row pull one line of
each bitline pair down, and T2 fires SAE while the split is a few hundred
millivolts. The read word line ends from the middle of the T2 pair, so it
falls 0.01 (ss) to 0.06 ns (fs_cold) after SAE in the model's chain block
over the corners, and T6 ends SAE once the output latch has loaded. Q_SA leaves the
sense amplifier on VDD and reaches Q through the controller's isolation cell.

The sense amplifier is a PMOS-isolated latch with an NMOS tail. Each latch
node drives an inverter with a low threshold (SET and RESET), which loads a
static output latch (OUT, OUTB) through a stack footed by SAE. SLEEP clears
OUT, and two inverters on VDD drive Q_SA from OUT.

Writes keep their own taps. WEN rises at T3, the write word line runs from
T6 to T7, and BOOST_B falls from T6 through its own NAND3 and two inverters,
in step with the write word line's NAND gate (``doc/assist_margin.rst``).
The pattern bench gave a write word line (``wl_write_ns``) of 1.93 ns at ss
and 1.55 ns at fs_cold (single ``signoff sim`` runs of commit 4f94e86,
extracted column), against the 1.5 ns of ``write_pulse``.

Timing
------

The table records the first short read on the schematics, before the column
was drawn. It gives the times at 50% of the supply after CLK at 50%, for a
read of row 15 right after a read of row 0 with the opposite data, on bit 0
(Q rising). The split is BL minus BLB of column 0 when SAE crosses 50%. The
figures come from the schematics with estimated wire loads, from single
``signoff sim signoff/bogsel.toml read --corner X --samples 0`` runs of the
read bench (its ``path_*`` figures). "Before" is the timing chain with the
word line after T2 and SAE at T3 of the first transistor version.

.. list-table::
   :header-rows: 1

   * - Point
     - ss before (ns)
     - ss after (ns)
     - tt before (ns)
     - tt after (ns)
   * - GCLK
     - 0.567
     - 0.567
     - 0.361
     - 0.361
   * - A_R
     - 1.244
     - 1.244
     - 0.699
     - 0.699
   * - WL
     - 2.754
     - 1.826
     - 1.772
     - 1.118
   * - SAE
     - 3.382
     - 1.964
     - 2.178
     - 1.178
   * - Q_SA
     - 3.832
     - 2.437
     - 2.436
     - 1.478
   * - Q
     - 3.977
     - 2.582
     - 2.527
     - 1.570
   * - Split at SAE (mV)
     - 1652
     - 465
     - 1805
     - 296

The access time of the bench (``t_access_ns``, the slowest bit over every
read) went from 3.99 to 2.60 ns at ss and from 2.53 to 1.57 ns at
tt.

Setting the taps
----------------

SAE is set from the sense amplifier's offset, which has two parts. The
offset bench (``benches/offset.sp``) runs one schematic sense amplifier with
27 fF on each bitline, its SAE edge from an inv_2 (a little stronger than one
sixteenth of the chain's SAE driver) and its isolation-cell load on Q_SA, and finds the split at
which the decision turns by bisection to 1 mV. Over 40 mismatch samples the
sigma is 9.9 to 10.4 mV over the five corners with the present latch
(single ``signoff sim signoff/bogsel.toml offset --corner X --samples 40``
runs, 10.4 mV at tt), so six sigma is at most 63 mV. With an inv_1 there it
was 9.8 to 10.3 mV. The offset_column bench runs the same bisection on
the amplifier of the extracted column, with nominal devices, and gives its
systematic offset (below). The two add up to at most 66 mV against the
100 mV of the read_split row.

We place T2 so that the least split is several times that budget (353 mV
at fs_cold, over five times 66 mV, in the clean-clone CI run of 55bc563). A
redrawn core with more bitline capacitance, or a chain that tracks the cell
a little worse at a skewed corner, then still leaves well over 100 mV. The
chain tracks the cell worst at fs_cold, which is the corner of least split
on the extracted column, so fs_cold sets the tap.

T1 has two limits. WLEN must rise after the predecoder outputs have settled,
or the previous row's word line opens with the new one and spoils the split.
READ must also have settled before T1, or a read right after a write opens
no word line, and a write after a read opens its row before WEN. Both come
from the controller's registers, whose delay from GCLK the chain's own
inverters do not track: the registers' hvt PMOS slow down more at ss than
the chain's devices, and simulated as their layouts extract the cells took
0.56 ns from GCLK to A_R0 at tt. So T1 waits for the registers themselves.
TOGGLE, a dfrtp_1 on GCLK like A_R, flips at every accepted edge and runs
through a replica of one address bit's path through the predecoder, with the
same gates and loads, to TOGGLE_PD. A latch keeps TOGGLE_PD as it stood when
the chain's start latch (ACTIVE) set, and T1 is ACTIVE and (TOGGLE_PD xor
REF), gated also by WE_R and WEB_R differing, with READ in that gate
(``doc/controller.rst``).

The margins below come from development runs of a deck that is not kept in
the repository (the read bench's wake-up, reads of rows 0 and 1, a write of
row 7 and its read back, a write of row 1, then reads of rows 0, 15 and 14),
with the chain's nodes saved, on commit 54c40d2 with the controller's cells
as their layouts extract. Each figure is the least over that deck's reads,
from GCLK rising, at half the supply. The last column is ``split_mv`` of the
read bench in the clean-clone CI run of 54c40d2. The other rows' word lines
stayed below 5 mV in every access.

.. list-table::
   :header-rows: 1

   * - Corner
     - Last predecoder output to WLEN (ns)
     - READ settled to WLEN, read after a write (ns)
     - Smallest split at SAE (mV)
   * - tt
     - 0.236
     - 0.365
     - 446
   * - ss
     - 0.383
     - 0.564
     - 490
   * - ff
     - 0.178
     - 0.294
     - 501
   * - fs_cold
     - 0.298
     - 0.453
     - 359
   * - sf_hot
     - 0.220
     - 0.319
     - 579

The least margin is at ff. The replica takes its rising and falling edges in
turn, so the margin differs from one access to the next by some tens of
picoseconds; with mismatch between the replica and the slowest address
path it is not measured (``doc/design_review.rst``, T1).

On the extracted column
-----------------------

The drawn column is 19.4 um wide. The read bench's timed read (row 15 right
after row 0, with the opposite data) in the clean-clone CI run of 54c40d2
gave these times after CLK (ns), from the extracted column with the
controller's cells as their layouts extract and the decoder, chain and power
gate on their schematics, one inv_1 on each Q. "Before" is the earlier chain
(T1 a fixed inverter pair after its start latch) with the controller on the
kit's plain cell netlists, from the same kind of run.

.. list-table::
   :header-rows: 1

   * - Point
     - ss before
     - ss
     - tt before
     - tt
   * - GCLK
     - 0.567
     - 0.350
     - 0.361
     - 0.223
   * - A_R
     - 1.220
     - 1.147
     - 0.706
     - 0.672
   * - WL
     - 1.868
     - 2.085
     - 1.141
     - 1.291
   * - SAE
     - 2.193
     - 2.380
     - 1.328
     - 1.455
   * - Q_SA
     - 2.800
     - 3.110
     - 1.722
     - 1.915
   * - Q
     - 2.935
     - 3.293
     - 1.813
     - 2.033
   * - t_access_ns (slowest bit)
     - 2.967
     - 3.394
     - 1.853
     - 2.091
   * - split at SAE, bit 0 (mV)
     - 585
     - 490
     - 533
     - 458
   * - smallest split at SAE (mV)
     - 571
     - 490
     - 508
     - 446

GCLK comes sooner than before because its clock gate is now a dlclkp_2
that carries seven registers instead of 21 (the data registers take a clock
gate of their own); A_R comes 0.45 ns (tt) and 0.80 ns (ss) after GCLK. The
word line comes later: the chain waits for the replica. The other corners
gave these figures in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_access_ns
     - smallest split at SAE (mV)
   * - fs_cold
     - 2.590
     - 359
   * - sf_hot
     - 1.835
     - 579
   * - ff
     - 1.592
     - 501

So the access time meets the 5 ns row at every corner, with 1.6 ns to spare
at ss, and misses the 3 ns stretch at ss (3.394 ns), the only corner over
it. The replica adds its own delay after the registers to every read. The
read after a write to another row with the opposite data (a write of row 15
and a read of row 0, then a write of row 0 and a read of row 15) is part of
the bench, and the pattern reads a row right after its write, another row
right after a write and neighbouring rows in turn. The core read with
mismatch (``column_read``, 40 samples at fs_cold) read every bit right. The
model bench gave an access-time error of 0.42% at tt and 1.13% at ss in the
same run.

Note that the read bench still does not hold the slowest read. In the same
run the pattern bench at ss read its slowest word in 3.461 ns, 67 ps after
the read bench. Every rising bit of such a read crossed at the same time in
the earlier runs where it was looked at, so the cause is common to the
columns (the chain, the decoder or the supplies after a run of writes)
rather than the data of one column. It has not been run down
(``signoff/pending``, ``read_worst``).

Sense amplifier sizes
~~~~~~~~~~~~~~~~~~~~~

A development deck of the extracted column alone at ss (not kept in the
repository), with an SAE edge of 0.1 ns, gave these times from SAE to Q_SA:
1.11 ns for a read of 1 and 0.91 ns for a read of 0 with the first drawn
amplifier (712 mV of split), and 0.56 and 0.50 ns with the present one
(323 mV). The latch alone took 0.27 ns to SET before, against 0.22 ns now at
the smaller split. The table gives each new size and its reason.

.. list-table::
   :header-rows: 1

   * - Device
     - Was (W/L um)
     - Now (W/L um)
     - Reason
   * - MISO, MISOB
     - 1/0.15
     - 1.5/0.15
     - SL follows BL more closely up to SAE
   * - MLN, MLNB
     - 2/0.3
     - 3/0.2
     - same gate area, so the same offset sigma, at twice the W/L
   * - MLP, MLPB
     - 1/0.3
     - 1.5/0.2
     - as MLN
   * - MSETP, MRSTP
     - 0.42
     - 0.84
     - drive the 3 um stack gate and about 4.5 fF of drawn wire against a
       0.84 um keeper
   * - MSETN, MRSTN
     - 0.84
     - 1.0
     - keep the trip point below the common-mode dip of the latch
   * - MSET1, MRST1
     - 0.84
     - 3
     - override the 0.84 um output-latch PMOS quickly
   * - MLOAD
     - two of 0.84 (MSET2, MRST2)
     - one of 3
     - one SAE foot for both stacks, since only one conducts
   * - MOP, MOPB
     - 0.42
     - 0.84
     - weak keepers, since every read that changes the bit flips the latch
       against one of them; they still lift SA_OUT and its 7 fF of wire
   * - MCLR
     - 0.84
     - 0.42
     - a static clear, and less load on OUT
   * - MQ1P, MQ1N
     - 0.42, 0.42
     - 0.84, 1.26
     - drive the second stage and Q_SA_N wire, with a light load on OUT
   * - MQ2P, MQ2N
     - 0.84, 0.42
     - 2.5, 1
     - drive Q_SA to the controller's isolation cell
   * - MWENP, MWENN
     - new
     - 1.26, 0.42
     - WPH_B, the supply of the set and reset inverters and the gate of
       their foot, charged again after every write; 1.26 um for the one
       inverter that switches in a read
   * - MINVF
     - new
     - 1
     - NMOS foot of the set and reset inverters, off while WPH is high

MQ2P is off in power-down, so the wider device adds about 1.5 uA at ff and
85 C to the leakage of 16 columns (57 nA/um). A single ``signoff sim
signoff/bogsel.toml leakage --corner ff`` run (with MTAIL still left of the
latch) gave 2.83 uA in power-down,
against 1.56 uA before and the 5 uA of the specification. In the
timing chain, T2 went from 0.3 to 0.2 um weak devices, the SAE gates from a
3/3 NAND3 and a 12/6 inverter to 4/6 and 24/12 (see the design notes, Slow
sense-enable edge), and a 0.84/0.42 inverter (MWRE) takes the read word
line's end from the middle of the T2 pair. When WPH took the sense
amplifiers' inverters off their rails in writes, the SAE inverter went back
to 12/6, the WEN driver to 4/2 with its NAND3 at 3/3 (WEN no longer reaches
the sense amplifiers), and WPH came from a 1/1 NAND2 and a 4/0.42 inverter.
For the average power over random traffic the SAE inverter is now 10/5 and
its NAND3 3/4.5 (see the design notes, Power over random traffic).

The latch pair now sits under the isolation pair with the same centre, with
a tail column of its own on each side. MRSTN and MSETN sit beside them in
mirror, and MTAIL at the right end of the row (see the offset below).

Offset of the drawn amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/offset_column.sp`` runs the bisection of the offset bench on the
extracted column, with every word line low, the precharge off and the cells
holding half of each data. The bitlines start from the preset split
(``.ic``) and float on their drawn load, so no source drives a node inside
the column. Single nominal runs (``signoff sim signoff/bogsel.toml
offset_column --corner X``) gave these systematic offsets. A positive offset
needs BL that much above BLB to read a 1.

.. list-table::
   :header-rows: 1

   * - Layout
     - tt
     - ss
     - ff
     - fs_cold
     - sf_hot
   * - MTAIL left of the latch pair (mV)
     - 19.5
     - 17.5
     - 17.5
     - 18.5
     - 18.5
   * - MTAIL right of MSETN, as built (mV)
     - 1.5
     - 2.5
     - 0.5
     - 2.5
     - 1.5

The first drawn amplifier had 9.8 to 13.6 mV with nominal devices, as
measured in the review of the signed-off macro. With MTAIL on the SL side,
the TAIL track and the bitline tracks crossed the SL half of the amplifier,
and the extracted column at tt coupled BLB into SL with 0.65 fF (against
0.30 fF of BL into SLB), TAIL into SL with 0.87 fF (against 0.52 fF) and SAE
into SL with 0.51 fF (against 0.71 fF). With MTAIL moved to the right end of
the row these are 0.09 against 0.04 fF, 0.72 against 0.69 fF and 0.40
against 0.48 fF, and SL and SLB carry 7.43 and 7.13 fF. The latch and
isolation pairs keep their mirrored placement, with the same centre. The
sense_offset_drawn row holds the systematic offset within 20 mV, so with six
sigma of sense_offset (63 mV) the budget stays under the 100 mV of
read_split.

Writes
~~~~~~

During a write the driven bitline holds SL or SLB near the PMOS threshold,
because the isolation device cannot pass below it. WPH, high from T1 of a
write until the precharge is back, drives the former WEN inverter (MWENP,
MWENN), whose output WPH_B is the supply of the set and reset inverters and
the gate of their NMOS foot (MINVF). In a write both rails of those
inverters are then cut, so the inverter on the driven side neither draws
crowbar current nor charges its output. Earlier only the foot was cut, by
WEN, and each amplifier still took about 63 fJ a write charging SET or
RESET (see the design notes, Power over the limit once the reads drove Q).
The isolation devices stay on during writes, so the undriven bitline is
still held through the latch's pull-up. A WEN-gated device in series with
the isolation was tried first and slowed the read (see the design notes,
Write isolation in series with the read isolation).
