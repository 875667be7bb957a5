Read path
=========

A read starts at the CLK rising edge. The clock gate passes it as GCLK, the
address registers load A_R, and the predecoder and the row NAND3 select one
word line. The timing chain raises WLEN for a read at its tap T1, which is
placed so that WLEN rises 0.12 to 0.16 ns after the last predecoder output.
The 16 cells of the row pull one line of each bitline pair down, and T2 fires
SAE while the split is a few hundred millivolts. The read word line ends from
the middle of the T2 pair, so it falls 0.06 to 0.10 ns after SAE over
the corners, and T6 ends SAE once the output latch has loaded. Q_SA leaves the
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

We place T2 so that the least split is more than six times that budget
(455 mV at fs_cold). A redrawn core with more bitline capacitance, or a chain
that tracks the cell a little worse at a skewed corner, then still leaves
well over 100 mV. The
chain tracks the cell worst at fs_cold, which is the corner of least split
on the extracted column, so fs_cold sets the tap.

T1 has two limits. WLEN must rise after the predecoder outputs have settled,
or the previous row's word line opens briefly and spoils the split. READ must
also have settled before T1, or a write after a read opens its row before WEN
(see the design notes). Both signals come from the controller's registers, so
the chain tracks them only as well as its inverter pairs track a dfxtp_1. The
margins below come from development runs of a shortened copy of the read
bench (wake-up, reads of rows 0 and 15, a write of row 7 and its read back)
with the chain's taps saved, which is not kept in the repository. The last
column is ``split_mv`` of the read bench itself. All figures are from the
schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - READ settled to T1 (ns)
     - Last predecoder output to WLEN (ns)
     - Smallest split at SAE (mV)
   * - tt
     - 0.099
     - 0.143
     - 292
   * - ss
     - 0.097
     - 0.159
     - 446
   * - ff
     - 0.084
     - 0.115
     - 293
   * - fs_cold
     - 0.107
     - 0.155
     - 427
   * - sf_hot
     - 0.129
     - 0.163
     - 310

The least margin is at ff. Note that the kit's standard-cell netlists carry no
junction areas, so the registers simulate somewhat fast and the real margins
are smaller than these. The drawn column adds bitline capacitance, which
lowers the split at SAE at every corner, so these margins and the split are
checked again on the extracted column.

On the extracted column
-----------------------

The drawn column is now 19.3 um wide. Single ``signoff sim
signoff/bogsel.toml read --corner X`` runs of the read bench gave these
times after CLK (ns), from the extracted column with the rest of the macro on
its schematics. "Before" is the column as first drawn, from the same kind of
runs, when the bench had no read after a write.

.. list-table::
   :header-rows: 1

   * - Point
     - ss before
     - ss
     - tt before
     - tt
   * - GCLK
     - 0.567
     - 0.567
     - 0.361
     - 0.361
   * - A_R
     - 1.244
     - 1.220
     - 0.699
     - 0.706
   * - WL
     - 1.856
     - 1.868
     - 1.141
     - 1.141
   * - SAE
     - 2.250
     - 2.193
     - 1.384
     - 1.328
   * - Q_SA
     - 3.432
     - 2.800
     - 2.074
     - 1.722
   * - Q
     - 3.589
     - 2.935
     - 2.169
     - 1.813
   * - t_access_ns (slowest bit)
     - 3.592
     - 2.967
     - 2.177
     - 1.853
   * - split at SAE, bit 0 (mV)
     - not kept
     - 585
     - not kept
     - 533
   * - smallest split at SAE (mV)
     - 817
     - 571
     - 792
     - 508

The other corners gave these figures in the same kind of run.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_access_ns
     - smallest split at SAE (mV)
   * - fs_cold
     - 2.266
     - 455
   * - sf_hot
     - 1.629
     - 596
   * - ff
     - 1.447
     - 506

So the access time meets the 3 ns stretch at every corner, with 33 ps to
spare at ss. Most of the gain is SAE to Q_SA, which fell from 1.18 to
0.61 ns at ss. The read after a write to another row with the opposite data
(a write of row 15 and a read of row 0, then a write of row 0 and a read of
row 15) is now part of the bench. The core read with mismatch (``signoff sim
signoff/bogsel.toml column_read --corner fs_cold --samples 40``) read every
bit right in all 40 samples. The model bench gave an access-time error of
0.04% at tt and 1.3% at ss in single runs, made with MTAIL still left of the
latch (see the offset below).

Note that the read bench still does not hold the slowest read. A single
``signoff sim signoff/bogsel.toml pattern --corner ss`` run, also made with
MTAIL left of the latch, gave 0 bit errors and an access time of 3.013 ns for
its first read (row 3, right after the write of row 15, Q rising from 0).
That is 54 ps above the read bench on the same layout and over the 3 ns
stretch, while its other reads took 2.99 ns or less. Every rising bit of
that read crossed at the same time, so the cause is common to the columns
(the chain, the decoder or the supplies after 16 writes) rather than the
data of one column. It has not been run down.

The read word line falls 0.06 ns (sf_hot) to 0.10 ns (fs_cold) after SAE,
and the lowest bitline in the timed read stays at 0.87 V (ss and fs_cold)
to 0.99 V (sf_hot). With the word line ended from T2 itself it fell 0.48 ns
after SAE at ss and the bitline went down to 0.04 V.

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
     - 1.26
     - drive the 3 um stack gate and about 4.5 fF of drawn wire
   * - MSETN, MRSTN
     - 0.84
     - 1.0
     - keep the trip point below the common-mode dip of the latch
   * - MSET1, MRST1
     - 0.84
     - 3
     - override a 2 um output-latch PMOS quickly
   * - MLOAD
     - two of 0.84 (MSET2, MRST2)
     - one of 3
     - one SAE foot for both stacks, since only one conducts
   * - MOP, MOPB
     - 0.42
     - 2
     - drive SA_OUT and its 7 fF of drawn wire
   * - MCLR
     - 0.84
     - 0.42
     - a static clear, and less load on OUT
   * - MQ1P, MQ1N
     - 0.42, 0.42
     - 1.26, 1.26
     - drive the second stage and Q_SA_N wire
   * - MQ2P, MQ2N
     - 0.84, 0.42
     - 2.5, 1
     - drive Q_SA to the controller's isolation cell
   * - MWENP, MWENN
     - new
     - 0.42, 0.42
     - WEN_B for the inverter foot
   * - MINVF
     - new
     - 2
     - NMOS foot of the set and reset inverters, off while WEN is high

MQ2P is off in power-down, so the wider device adds about 1.5 uA at ff and
85 C to the leakage of 16 columns (57 nA/um). A single ``signoff sim
signoff/bogsel.toml leakage --corner ff`` run (with MTAIL still left of the
latch) gave 2.83 uA in power-down,
against 1.56 uA before and the 5 uA of the specification. In the
timing chain, T2 went from 0.3 to 0.2 um weak devices, the SAE gates from a
3/3 NAND3 and a 12/6 inverter to 4/6 and 24/12 (see the design notes, Slow
sense-enable edge), and a 0.84/0.42 inverter (MWRE) takes the read word
line's end from the middle of the T2 pair. The WEN driver went from 6/3 to
10/5 and its NAND3 from 2/2 to 3/3, because WEN now also reaches the sense
amplifiers on its own metal3 strap.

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
because the isolation device cannot pass below it. WEN now turns off the
NMOS foot (MINVF) of the set and reset inverters, so the inverter on the
driven side has no path to ground and its output rises slowly instead of
drawing crowbar current. In the column alone at fs_cold, 1.6 ns after WEN
rose, SLB was at 0.83 V, the foot at 7 mV and SET at 0.25 V. The isolation
devices stay on during writes, so the undriven bitline is still held through
the latch's pull-up. A WEN-gated device in series with the isolation was
tried first and slowed the read (see the design notes, Write isolation in
series with the read isolation).
