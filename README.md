# Bogsel

Bogsel is a 256-bit (16 words by 16 bits) single-port 6T SRAM hard macro for
the always-on domain of a SKY130 microcontroller. It keeps its data through
power-down behind a PMOS header, wakes within a bounded time, and helps its
writes with a transient negative bitline (Tran-NBL): once the write driver has
pulled a bitline to ground, a MIM capacitor on the driver's common source is
kicked low and takes the bitline 80 to 250 mV below ground for the rest of the
word-line pulse. It runs from 1.62 to 1.98 V over -40 to 85 C on the kit's
1.8 V devices, with no trim.

## Block diagram

```
 CLK CE WE A[3:0] D[15:0] PD                          Q[15:0] READY
  |   |  |    |      |     |                             ^      ^
 +v---v--v----v------v-----v-----------------------------+------+---+
 | bogsel_ctrl (sky130_fd_sc_hd on VDD): dlclkp clock gate, A/D/WE  |
 | registers, SLEEP and wake state, READY, Q isolation              |
 +--+---------+--------+---------+---------+-----------------^------+
    | GCLK    | A_R    | D_R     | SLEEP   | HDR_B           | Q_SA, VDDP_OK
 +--v------+ +v------+ |         |   +-----v------+          |
 | timing  | | pre-  | |         |   | power_gate |--VDDP----+-> periphery
 | chain,  | | decode| |         |   | header and |
 | boost   | | row   | |         |   | rail-good  |
 | delay   | | driver| |         |   +------------+
 +--+------+ +--+----+ |         |
    | PCH_B WLEN SAE WEN BOOST_B | WL[15:0]
 +--v----------v-------v---------v---------------------------------+
 | 16 columns: 16 bitcells on VDD, precharge, Tran-NBL write       |
 | driver with Cboost, sense amplifier with output latch (VDDP)    |
 +-----------------------------------------------------------------+
```

One word is one row, so there is no column multiplexer and a write never
half-selects a cell. The array sits on VDD. The decoder, timing chain,
precharge, write drivers and sense amplifiers sit on VDDP behind the header.
The controller decides before each CLK rising edge whether the edge starts an
access, so idle edges start nothing. Block ports are listed in
`doc/blocks.rst`, and the review findings the design follows in
`doc/design_review.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | rising edge starts an access, up to 100 MHz |
| CE | in | access enable, sampled at CLK rising |
| WE | in | 1 writes, 0 reads, sampled with CE |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| PD | in | power-down request, sampled at CLK rising; held high for two CLK edges at power-on it is also the reset |
| Q[15:0] | out | read data, held until the next read; 0 while asleep and after wake-up until the first read |
| READY | out | high while the macro is awake |
| VDD, VSS | supply | 1.62 to 1.98 V |

A request presented at the edge that ends power-down is served, so a user
holds its request until READY is high. CLK should be held low in power-down.

## Results

Every figure below comes from the schematics (leaf netlists from xschem, the
SPICE levels above them with estimated wire loads, and the controller as the
kit's standard-cell transistors). The column is now drawn and extracted (see
Column layout below), but the macro's benches still simulate its schematic,
which has lost its 8 fF bitline wire estimates. The tt
column and the worst corner both come from the `signoff run
signoff/bogsel.toml` of a CI run in a clean clone (`.ci/run`, 2147 s). Where a
row names no tt corner, the tt column gives a single
`signoff sim signoff/bogsel.toml BENCH --corner tt --samples 0` run of the
same bench.

| Row | Limit | tt | Worst over its corners | Status |
|---|---|---|---|---|
| function_typical, pattern bit errors | 0 bits | 0 | 0 (tt) | met |
| function, pattern bit errors | 0 bits | 0 | 0 at all five corners | met |
| access_time, CLK to valid Q | at most 5 ns | 1.57 ns | 2.60 ns (ss) | met on the schematic; extracted column pending |
| access_time_stretch | at most 3 ns (stretch) | 1.57 ns | 2.60 ns (ss) | met on the schematic, gates nothing |
| read_snm, 40 seeds at tt, 1.62 V | at least 120 mV | 338 mV | 338 mV | met |
| read_snm_corners (own), 40 seeds a corner, 1.62 V | at least 120 mV | 338 mV | 263.7 mV (sf_hot) | met |
| nbl_dip, Tran-NBL dip, worse of BL and BLB | 80 to 250 mV | 154.4 mV | 109.0 (fs_cold) to 212.3 mV (sf_hot) | met on the schematic; extracted column pending |
| assisted_write, 40 seeds at ss and fs_cold | every sample written | written | 80 of 80 written | met |
| write_disturb, 40 seeds at ff and sf_hot | 0 cells | 0 | 0 in 80 samples | met |
| assisted_write_1v5, 40 seeds at 1.5 V | every sample written (stretch) | written | 80 of 80 written | met |
| wake_up, PD falling to first correct read | at most 20 ns | 13.0 ns | 16.5 ns (ff) | met |
| pd_leakage, ff, 1.98 V, 85 C | at most 5 uA | no figure: VDDP still falls 2.5 mV/us after 100 us (2.8 uA at 1.47 V) | 1.56 uA (ff) | met |
| average_power, 50 MHz, tt | at most 500 uW | 294.8 uW | 294.8 uW | met |
| read_split (own), split at SAE | at least 100 mV | 292 mV | 292 mV (tt) | met |
| sense_offset (own), 40 seeds a corner | sigma at most 15 mV | 9.61 mV | 9.61 mV (tt) | met |
| write_pulse (own), macro's write word-line pulse | at least 1.5 ns at ss and fs_cold | 1.53 ns | 1.87 ns (fs_cold), 2.29 ns (ss) | met |
| column_read (own), 40 seeds at fs_cold | 0 bits | 0 | 2 bits in sample 8; samples 1 to 7 and 9 read right, the run was stopped there | missed after the read change |
| read_bits (own), read bench bit errors | 0 bits | 0 | | met at tt; other corners not run since the row was added |
| power_bits (own), power bench bit errors, tt | 0 bits | 0 | 0 (tt) | met |
| wake_ready (own), READY errors over the wake-ups | 0 wake-ups | 0 | | met at tt; other corners not run since the row was added |
| model_access | at most 15% | | | pending: model not built |
| logic_bench, logic_reset | 0 | | | pending: logic bench not built |
| flow_setup, flow_hold, flow_violations | slack at least 0, 0 violations | | | pending: flow not built |

The read rows above (access_time, read_split, sense_offset), write_pulse,
average_power, column_read and the function rows were rerun after the read
timing was shortened, as single `signoff sim signoff/bogsel.toml BENCH
--corner X` runs of each bench at each of its corners. wake_up was rerun at
ff only (its tt figure is from before), and the other rows still come from
the CI run before the change. SAE now fires at a split of 290 to
450 mV, against an offset sigma of at most 9.6 mV, and `doc/read_path.rst`
gives the read path at ss and tt. The word line still stays on for 0.3 ns
(tt) to 0.5 ns (ss) after SAE, and the cell discharges its bitline in about
0.25 ns, so the bitline still swings fully on a read.

## Column layout

`layout/column.tcl` draws the column in Magic from the leaf netlists, and
`signoff/column.toml` checks it alone: zero DRC errors in the kit's KLayout
deck and Magic's full rules, an LVS match, and one row on the extracted
column (`benches/column_alone.sp`, an assisted write and two reads, 0 bit
errors at all five corners). `doc/layout.rst` describes the layout and gives
its extracted figures. With Cboost sized on the extracted column, the dip
there is 124.1 mV at fs_cold and 224.5 mV at sf_hot.

| Figure | Value |
|---|---|
| size | 17.9 um by 83.7 um |
| BL, BLB wiring | 15.8 fF, 16.1 fF |
| all wiring (column.wiring_fF) | 148.2 fF |

## Building and testing

`make` netlists the leaf schematics, synthesizes the controller, types out the
generated netlists and stimuli, draws the column (`make layout`), and runs the
pattern bench at tt. `make plots` redraws `doc/column_layout.png`. `make test`
builds everything, runs our own script tests (`make unit`) and then
`signoff run` on each configuration in `signoff/`. CI calls `.ci/run`, which
installs what it needs and runs `make test`.

`make assist-margin` runs outside CI. It writes the 40 mismatch samples at
fs_cold with and without the Tran-NBL boost, over two supplies and four
word-line pulses, and prints one summary line for each case into
`build/margin/summary.txt`. Its results are in `doc/assist_margin.rst`.

`signoff` is the project's sign-off tool and is needed to run the benches. Its
last line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, the one list of unmet rows and parts not built yet.

| Folder | Contents |
|---|---|
| cells/ | leaf schematics (xschem); the periphery ones are typed out by scripts/schematics |
| spice/ | column (hand-written) and macro (generated by scripts/gen_macro.tcl) netlists |
| layout/ | the Magic script that draws the column |
| rtl/, syn/ | controller SystemVerilog and its Yosys synthesis |
| benches/ | ngspice decks; `*.vec` cycle tables and the stimuli generated from them |
| scripts/ | generators and the measurement scripts that turn waveforms into figures |
| tests/ | tests of those scripts, with their inputs in tests/cases/ |
| signoff/ | configuration, a copy of the locked limits, and the pending list |

## Run time

The tt pattern run (16 writes, 16 reads, idle and power-down cycles, 435 ns)
takes about 13 CPU minutes. A CI run of `.ci/run` in a clean clone took 2147 s
(36 minutes) on 8 cores, with about 280 CPU minutes of benches: wake at five
corners 84, pattern at five corners 65, core read with 40 seeds 48, read at
five corners 35, write with 240 samples 34, power 10, and the rest under 3.
With a 10 ns maximum step in the wake bench's clock stops (45 CPU minutes for
its five corners) the sign-off step of the next CI run took 1790 s, so a whole
CI run is about 31 minutes, still just over the 30 minutes we aim at.

`signoff run signoff/column.toml` takes under a minute on one core: DRC,
LVS, the column bench at five corners and the planted BLB via fault.

After the benches were changed to write every bit both ways, check READY and
take their figures from scripts, single `signoff sim ... --corner tt
--samples 0` runs took these CPU seconds (user time of signoff and ngspice
together):

| Bench | CPU s at tt | Before the change |
|---|---|---|
| pattern | 806 | about 720 (12 CPU minutes) |
| wake | 505 | not timed at tt |
| power | 571 | not timed at tt |
| leakage | 138 (141 at ff) | not timed at tt |
| read (deck unchanged) | 331 | not timed at tt |
| write, one sample, data 1 and data 0 | 8.6 | 6.6, data 1 only |
| assist, data 1 and data 0 | 11.2 | 6.0, data 1 only |

The write bench's second write costs little because its time step went from
5 ps to 10 ps. Its 240 samples stay near 34 CPU minutes. The benches together
are still well over the 150 CPU minutes that CI allows, as they were before.
The offset bench adds about 5.5 CPU minutes for its 40 samples at five
corners (73 CPU seconds at tt). After the read change, single runs took
784 CPU seconds for pattern and 323 for read at tt, and 38 CPU minutes for
read at five corners.

The tools come with the machine image: ngspice 45, xschem, Yosys, Icarus
Verilog, Magic, KLayout and signoff. `.ci/run` installs Tcl and make from Debian where they
are missing.
