Read path
=========

A read starts at the CLK rising edge. The clock gate passes it as GCLK, the
address registers load A_R, and the predecoder and the row NAND3 select one
word line. The timing chain raises WLEN for a read at its tap T1, which is
placed so that WLEN rises 0.12 to 0.16 ns after the last predecoder output.
The 16 cells of the row pull one line of each bitline pair down, and T2 fires
SAE while the split is still a few hundred millivolts. T3 then ends the word
line and T6 ends SAE once the output latch has loaded. Q_SA leaves the sense
amplifier on VDD and reaches Q through the controller's isolation cell.

Note that the word line falls only 0.3 ns (tt) to 0.5 ns (ss) after SAE,
while a cell discharges its bitline in about 0.25 ns, so the bitline on the
cell's 0 side still swings almost fully on a read. Ending the read word line
from T2 would save part of that energy.

Writes keep their own taps. WEN rises at T4, the write word line runs from T5
to T7, and BOOST_B follows WLEN through the boost delay as before. The
pattern bench gives a write word line (``wl_write_ns``) of 1.87 ns at fs_cold
and 2.29 ns at ss.

Timing
------

The table gives the times at 50% of the supply after CLK at 50%, for a read
of row 15 right after a read of row 0 with the opposite data, on bit 0 (Q
rising). The split is BL minus BLB of column 0 when SAE crosses 50%. The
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

SAE is set from the sense amplifier's offset. The offset bench
(``benches/offset.sp``) runs one sense amplifier with 27 fF on each bitline,
its SAE edge from an inverter of one sixteenth of the chain's driver and its
isolation-cell load on Q_SA, and finds the split at which the decision turns
by bisection to 1 mV. Over 40 mismatch samples the sigma is 9.3 to 9.6 mV at
every corner, with a mean within 1.1 mV of zero, so six sigma is under 60 mV.
The read_split row asks for at least 100 mV at every corner, which covers six
sigma with 40 mV to spare. We place T2 so that the smallest split is about
300 mV at the corners of least split (tt and ff), which leaves room for the
extra bitline capacitance of the drawn column and for the chain's poor
tracking of the bitline across corners.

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

With the drawn column (17.9 um wide after the periphery was compacted) and T2
at L = 0.3 um, single ``signoff sim signoff/bogsel.toml read --corner X
--samples 0`` runs of the read bench gave these times after CLK (ns), from
the extracted column with the rest of the macro on its schematics.

.. list-table::
   :header-rows: 1

   * - Point
     - ss
     - fs_cold
     - tt
   * - GCLK
     - 0.567
     - 0.390
     - 0.361
   * - A_R
     - 1.244
     - 0.860
     - 0.699
   * - WL
     - 1.856
     - 1.380
     - 1.141
   * - SAE
     - 2.250
     - 1.687
     - 1.384
   * - Q_SA
     - 3.432
     - 2.541
     - 2.074
   * - Q
     - 3.589
     - 2.670
     - 2.169
   * - t_access_ns (slowest bit)
     - 3.592
     - 2.678
     - 2.177
   * - smallest split at SAE (mV)
     - 817
     - 653
     - 792

The split at ss was first given as 408 mV. That figure came from a stray
SAE pulse at 9.6 ns, during the reset cycles with PD high, in a run that
started from a DC solution. The read bench now starts from its presets like
the other whole-macro benches, and its ss run gave 817 mV (reads proper,
``signoff sim signoff/bogsel.toml read --corner ss``, times within 5 ps of the
table). So fs_cold, not ss, is the corner of least split, and the core read
with mismatch runs there.

The access time meets the 5 ns limit at every corner run, but the 3 ns
stretch is missed at ss. The time from SAE to Q_SA grew from 0.47 ns on the
schematic to 1.18 ns at ss. A run of the column alone at ss
(``benches/column_alone.sp`` with every node saved, extracted against
schematic column) shows where: the latch itself resolves within 35 ps of the
schematic, but SET rises 170 ps later, OUTB falls 260 ps later and OUT rises
500 ps later. The output latch is set through minimum devices (0.42 um
pull-ups, 0.84 um stacked pull-downs), and the drawn column puts 3.5 fF on
SET and 5.7 fF on SA_OUT that the schematic did not have. Wider set
inverters, output-latch pull-ups and stacks are the next step toward the
stretch row. The word line now stays on 0.2 to 0.4 ns after SAE, so the
bitline swing is smaller than before but still several hundred millivolts
past the split that the offset needs.
