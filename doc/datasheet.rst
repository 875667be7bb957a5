Bogsel datasheet
================

Bogsel is a 256-bit (16 words by 16 bits) single-port 6T SRAM hard macro for
the always-on domain of a SKY130 microcontroller. The array sits on VDD and
keeps its data through power-down, while the decoder, timing chain,
precharge, write drivers and sense amplifiers sit on VDDP, a rail behind a
PMOS header that is off in power-down. Writes are helped by a transient
negative bitline (Tran-NBL): the write driver pulls one bitline to ground,
and as the word line rises a MIM capacitor on the driver's common source is
kicked low. The driven bitline goes 80 to 250 mV below ground for a short
transient while the selected cell flips, and the cell's pull-up charges it
back within 0.1 to 0.2 ns.

The macro runs from 1.62 to 1.98 V over -40 to 85 C on the kit's 1.8 V
devices, with no trim. One word is one row, so there is no column
multiplexer and a write never half-selects a cell.

Pins
----

========  =========  ===========================================================
Pin       Direction  Function
========  =========  ===========================================================
CLK       in         rising edge starts an access, up to 100 MHz
CE        in         access enable, sampled at CLK rising
WE        in         1 writes, 0 reads, sampled with CE
A[3:0]    in         word address, sampled with CE
D[15:0]   in         write data, sampled with CE and WE
PD        in         power-down request, sampled at CLK rising; held high for
                     two CLK edges at power-on it is also the reset
Q[15:0]   out        read data, valid t_access after CLK (measured with one
                     sky130_fd_sc_hd__inv_1 on each Q and no wire) and held
                     until the next read; 0 while asleep; after wake-up and
                     until the first read it is not defined (it can show the
                     sense amplifiers' earlier state)
READY     out        high while the macro is awake and can serve a request
VDD, VSS  supply     1.62 to 1.98 V
========  =========  ===========================================================

Operation
---------

An access starts on a CLK rising edge that finds CE high, PD low and the
macro awake. The controller decides while CLK is low and opens its clock gate
for that edge only, so idle edges reach neither the input registers nor the
timing chain, whatever A, D and WE do. For a read, Q changes t_access after
the edge and then holds until the next read. A write leaves Q unchanged.

::

   edge           1 (write a)     2 (read a)      3 (idle)
                  ______          ______          ______
   CLK      _____|      |________|      |________|      |______
   CE       ===X== 1 =====X======== 1 =====X======== 0 ========
   WE       ===X== 1 =====X======== 0 =====X======== x ========
   A        ===X== a =====X======== a =====X======== x ========
   D        ===X== d =====X=================== x ==============
   Q        =========== old =================X======= d =======
                                  |<-------->|
                                   t_access

Inputs must be set up before the CLK rising edge and held briefly after it,
as for the input registers (sky130_fd_sc_hd flip-flops behind the clock gate).
WE needs the same setup as CE, not only a register's: with CE it enables the
data registers' own clock gate, whose latch closes at the rising edge.
The read and write word-line pulses, the sense enable and the boost are timed
inside the macro from GCLK, so the cycle only needs to be long enough for the
access and the precharge (10 ns is used throughout, 100 MHz).

Power-down
~~~~~~~~~~

PD sampled high at a CLK edge puts the macro to sleep: READY falls, the word
lines and sense amplifiers are clamped, Q is isolated to 0 and the header
turns off, so VDDP decays. The array keeps its data on VDD. CLK should be
held low in power-down. When PD is sampled low again the header turns on,
the rail-good detector reports VDDP, and the first edge after it has been
sampled ends the sleep and raises READY. A request presented at that edge is
served, so a user holds the request until READY is high. The wake-up time
below is from PD falling to the first correct read.

The header gate is pulled down through a 5 um NMOS, so a collapsed VDDP
reaches 85% of VDD 0.5 to 0.7 ns after HDR_B falls, with at most 42 mV of droop on VDD through
1 ohm. The rail-good detector is a Schmitt trigger on VDD whose NMOS
feedback sets the rising trip at 83 to 88% of VDD at every corner, and
VDDP_OK falls again only below 45 to 60%. t_R, from HDR_B falling to
VDDP_OK with VDDP starting at 0 V, comes from the wake bench's block deck
(schematic power gate on the core with the extracted column):

==========  ====  ======  ====  =======  ====  ==========
Corner      ff    sf_hot  tt    fs_cold  ss    ss, 85 C
==========  ====  ======  ====  =======  ====  ==========
t_R (ns)    0.77  0.77    0.84  0.96     1.13  1.20
==========  ====  ======  ====  =======  ====  ==========

At the worst phase, VDDP_OK just after a CLK falling edge, the first read
comes 1.5 cycles plus t_R plus one access after PD falls. The wake bench
starts at every corner from the state of a long power-down (VDDP and the
periphery at 0 V), places PD from that corner's t_R so that VDDP_OK rises
about 1 ns after a falling edge, and reads all 16 words back. It then
repeats 1 us power-downs at four phases of PD, one of them 9.9 ns before
the sampling edge with the rail held up, the worst phase at the cold corners.

Corners
-------

=========  =======  ======  =======  ===========================
Corner     Process  Supply  Temp.    Resistors and MIM capacitor
=========  =======  ======  =======  ===========================
tt         tt       1.80 V  27 C     typical
ss         ss       1.62 V  -40 C    high
ff         ff       1.98 V  85 C     low
fs_cold    fs       1.62 V  -40 C    low
sf_hot     sf       1.98 V  85 C     high
=========  =======  ======  =======  ===========================

In this kit's sections, sf is fast NMOS with slow PMOS and fs the reverse.
Mismatch runs use 40 fixed seeds. The crossings of the ranges that these
corners leave out (slow and hot, fast at low supply, fast and cold at high
supply, and passives against transistors) were run once outside CI and are
in ``doc/crossings.rst``.

Characteristics
---------------

Every figure below comes from the ``signoff run signoff/bogsel.toml`` step of
one ``.ci/run`` in a clean clone of commit 55bc563, from its values.csv and
bench logs. "Extracted column" means the drawn column, extracted with
capacitance only, with the controller's standard cells as their layouts in
the kit extract (junction areas and the cells' wiring) and the decoder,
timing chain and power gate on their schematics. Each Q and READY drives one
sky130_fd_sc_hd__inv_1 and no wire, and the inputs come through 500 ohm with
0.1 ns edges.

======================================  ====================  ==========  ===========================  ====================
Row                                     Limit                 tt          Worst                        Source
======================================  ====================  ==========  ===========================  ====================
Pattern, 16 words written and read      0 bit errors          0           0 at every corner            extracted column
Access time, CLK to valid Q             at most 5 ns          2.19 ns     3.58 ns (ss)                 extracted column
Access time, stretch                    at most 3 ns          2.19 ns     3.58 ns (ss), missed         extracted column
Read SNM at 1.62 V, 40 seeds a corner   at least 120 mV       338 mV      263.7 mV (sf_hot)            bitcell schematic
Tran-NBL dip of the driven bitline,     80 to 250 mV          138.5 to    124.4 (ff) to 221.4 mV       extracted column
writes that flip the cell and writes                          191.7 mV    (ss, 1.98 V, -40 C)
that flip nothing, also at 1.98 V
Assisted write, 1.5 ns pulse, 40 seeds  every sample written              80 of 80 (ss, fs_cold)       extracted column
Write disturb, 40 seeds                 0 cells flipped                   0 in 80 (ff, sf_hot)         extracted column
Assisted write at 1.5 V (stretch)       every sample written              80 of 80 (ss, fs_cold)       extracted column
Wake-up, PD falling to first read       at most 20 ns         17.2 ns     18.9 ns (ss)                 extracted column
Power-down leakage, 1.98 V, 85 C        at most 5 uA                      2.93 uA (ff)                 extracted column
Average power, 50 MHz, writes and       at most 500 uW        494.4 uW    494.4 uW (tt)                extracted column
reads alternating, mean over random
traffic
Model access time against transistors   within 15 %           0.46 %      1.89 % (ss)                  model against
                                                                                                       extracted column
Controller bench, failed checks         0                     0                                        RTL and model
Controller outputs unknown after reset  0                     0                                        RTL and model
Controller setup slack, slow and fast   at least 0 ns         2.31 ns                                  routed controller
Controller hold slack, slow and fast    at least 0 ns         0.161 ns                                 routed controller
Controller routing DRC and antenna      0                     0                                        routed controller
Bitline split at SAE                    at least 100 mV       445 mV      353 mV (fs_cold)             extracted column
Sense-amplifier offset, 40 seeds        sigma at most 15 mV   10.33 mV    10.33 mV (tt)                sense amplifier
                                                                                                       schematic
Write word-line pulse                   at least 1.5 ns                   1.546 ns (fs_cold)           extracted column
Core read, 40 seeds at fs_cold          0 bit errors                      0 in 40                      extracted column
======================================  ====================  ==========  ===========================  ====================

The stretch access row is missed at ss only (3.58 ns in the read bench,
3.66 ns in the pattern); the other corners read in 2.72 ns (fs_cold) or
less. The power bench's 17 reads all return the right word.

The dip row covers two benches. The assist bench writes a cell that flips,
whose high node gives the driven bitline some charge as the word line
rises (124.4 to 140.7 mV over the corners). The rewrite bench also writes
the word that row 0 already holds, with the other 15 rows of the column
holding it too, so that nothing charges the bitline and the whole kick
shows. It runs at the five corners and at 1.98 V with -40 and 85 C for tt
and ss, and its writes dip 127.1 to 221.4 mV, the deepest at ss with 1.98 V
and -40 C.

The controller rows come from Icarus and from the kit's stock OpenROAD flow
at its slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
with a 5 % derate. They are not tied to a transistor corner, and signoff
files them under tt.

Curves
------

A read of row 15 after row 0 at ss, from the read bench's run at ss:

.. image:: read_ss.png

The driven bitline in a write of data 1 at ff and ss, the least and the
most dip, from the assist bench's runs on the macro's own timing:

.. image:: nbl_dip.png

A wake-up at ss from a collapsed rail (VDDP and the periphery at 0 V), with
PD placed so that VDDP_OK rises about 1 ns after a CLK falling edge, and the
first of the 16 reads, from the wake bench's run at ss:

.. image:: wake_ss.png

The read butterfly of mismatch sample 1 at tt and 1.62 V, from the snm bench:

.. image:: butterfly_tt.png

The drawn column (22.5 um by 90.4 um), from ``layout/column.tcl``:

.. image:: column_layout.png

``make plots`` draws the first four from the run folders of the last
``make signoff`` (``scripts/plots.tcl``, gnuplot) and the layout with KLayout.
The curves here were drawn by that script from the run folders of the
clean-clone CI run of 54c40d2 (gnuplot is not installed on the machine of
the later runs), and the layout from commit 55bc563. The dip curve is
therefore that of the circuit before CVNEG, whose dips were deeper than
today's.

Energy of an access
-------------------

The energy of each kind of cycle at 50 MHz and tt, by block, comes from
``make energy``: the energy bench runs the macro with the drawn column and an
ammeter on each block's supply (``spice/bogsel_metered.spice``), and
``scripts/energy.tcl`` integrates each ammeter over every read, write and
idle cycle of four alternating reads and writes and two idle cycles. The
column's supply feeds its precharge, write driver and sense amplifier
together, so its share is parted by a second run (energy_split) with the
column's leaves on their own supplies on the schematic column, with the
drawn column's bitline wire. Figures in pJ, from single runs of the two
benches of ``make energy`` (``energy`` and ``energy_split`` at tt) on commit
ac8d876, before CVNEG was added, with the controller's cells as their
layouts extract.

===================================  ======  =======  ======
Block                                Read    Write    Idle
===================================  ======  =======  ======
Array and bitlines (precharge)       2.24    2.73     0.00
Row decode and word lines            0.30    0.43     0.00
Timing chain                         2.89    3.53     0.00
Sense amplifiers                     1.14    0.48     0.00
Write drivers with the boost         0.00    2.54     0.00
Controller and clock gates           1.00    2.17     0.40
Header and rail-good detector        -0.01   0.02     0.00
Total                                7.57    11.91    0.41
===================================  ======  =======  ======

The column's own figures are 3.15 pJ in a read and 5.65 pJ in a write on the
drawn column, parted as 64, 0 and 36% (read) and 46, 45 and 9% (write)
among precharge, write driver and sense amplifier by the schematic run's
VDDP meters; the array row holds the cells and the sense amplifiers' output
stages on VDD. The energy bench's fixed sequence at 50 MHz then takes
(7.57 + 11.91) / 2 pJ a cycle, 487 uW. Random traffic costs more, because
random data change more bits of Q a read, and each changed bit flips that
column's output latch: the average power, the mean over the power bench's
sixteen random write-read pairs, is 494.4 uW (clean-clone CI run of
55bc563), inside the 500 uW of the specification, and seeds 2 and 3 of the
same generator gave 494.2 and 497.0 uW on the circuit of ac8d876. The controller takes 2.17 pJ in a
write against 1.00 pJ in a read, because the sixteen data registers are
clocked on writes only. WPH
keeps the sense amplifiers' set and reset inverters off their rails through
a write, so an amplifier no longer charges SET or RESET from the driven
bitline. The timing chain is the largest block in a read. An idle cycle
costs the controller's clock only.

Write assist
------------

WEN rises at T3 of the timing chain, three pairs before the write word line,
so the driven bitline is at ground well before the boost. BOOST_B falls with
the write word line's NAND gate; in each column it turns the footer off
directly and pulls the 2.0 um Cboost plate down through two inverters, so
the plate falls as the word line rises. Cboost kicks VNEG against a 3.2 um
CVNEG from VNEG to VSS, so the kick is a ratio of two MIMs and moves little
with the MIM corner. The kick then holds the driven bitline below ground
while the selected cell flips and pours its high node into it. On the extracted column, in every write of columns 0 and 15 of the
pattern bench at every corner (clean-clone CI run of 55bc563; WEN's head
start from the assist bench of that run):

=============================================  ==================  ============
Figure                                         Over the corners    Row
=============================================  ==================  ============
Peak dip of the driven bitline                 117 to 163 mV       80 to 250 mV
Driven bitline when the footer turns off       -17 to 5 mV         at most 30
Footer off before the plate has fallen 5%      54 to 238 ps        at least 20
Plate down before the selected cell trips      114 to 162 ps       at least 0
SEL and SELB when PCH_B falls                  at most 9.1 mV      at most 100
WEN in any read, share of the supply           at most 0.2%        at most 10
WEN's head start over the write word line      0.68 (ff) to 1.42   none
                                               ns (ss)
=============================================  ==================  ============

The assist bench, which times one write of each data from GCLK through the
write and data registers and the chain into sixteen columns, gives the rows
``nbl_dip``, ``nbl_trip`` and ``nbl_rise`` in the table of results. Measured
with and without the boost at fs_cold, 40 seeds, on the schematic column
(``make assist-margin``, ``doc/assist_margin.rst``):

=====================================  ==========  =============
Figure                                 With boost  Without boost
=====================================  ==========  =============
Samples written at 1.2 V, 1.5 ns       40 of 40    40 of 40
Samples written at 1.15 V, 1.5 ns      40 of 40    39 of 40
Samples written at 1.1 V, 1.5 ns       40 of 40    37 of 40
Samples written at 1.05 V (8 seeds)    8 of 8      1 of 8
=====================================  ==========  =============

So the boost lowers the write Vmin at fs_cold from 1.2 V to 1.1 V or below.
The 1.05 V line is the assist_gain row of the clean-clone CI run of 55bc563.
CVNEG's model draws one mismatch number, so these 8 samples are not those
of the earlier runs, in which the plain driver wrote 4 of 8.
The lines at 1.2 to 1.1 V come from commit 1504537, on the circuit of that
time (the chain's T1 one pair after its start latch, a 2.1 um Cboost, the
controller on the kit's plain cell netlists), and were not run again. The
shortest word-line pulse that writes every sample was not measured on the
macro's timing (``doc/assist_margin.rst``).

Over-stress
-----------

At 1.98 V the driven bitline goes up to 221 mV below ground in a write
that flips nothing (the rewrite bench at ss and -40 C, clean-clone CI run of
55bc563), so the write driver (SEL to VNEG) and the precharge (PCH_B to
the bitline) see up to about 2.20 V, some 0.22 V over the supply. In that
run's assist bench the bitline stays below -80 mV for 62 ps (ff) to 291 ps
(ss) of each write. On the
earlier circuit of the clean-clone CI run of 8a15692 (2.1 um Cboost), the
selected access device saw up to 2.12 V at sf_hot, above 1.98 V for about
0.45 ns (``doc/assist_margin.rst``, Over-stress); that was not measured
again. The effect on device lifetime has not been characterized.

Not characterized
-----------------

- Input setup and hold times at the pins, and the shortest CLK period. All
  benches use a 10 ns cycle.
- Noise: ngspice's devices are silent in transient, and no noise analysis
  of the sense amplifier has been run beyond the offset bench.
- The controller's standard cells are simulated as their own layouts in the
  kit extract, with junction areas and the cells' internal wiring
  (capacitance only), but without the controller's routing between them.
  The decoder, timing chain and power gate are simulated from their
  schematics with estimated wire loads. Only the column is drawn and
  extracted, with capacitance only.
- Leakage away from ff is known only from single runs of 1 ms of power-down
  outside CI (0.0077 uA at tt, 0.028 uA at ss and 85 C, ``doc/crossings.rst``).
- Retention below 1.62 V.
