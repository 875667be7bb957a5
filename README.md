# Bogsel

Bogsel is a 256-bit (16 words by 16 bits) single-port 6T SRAM hard macro for
the always-on domain of a SKY130 microcontroller. It keeps its data through
power-down behind a PMOS header, wakes within a bounded time, and helps its
writes with a transient negative bitline (Tran-NBL): the write driver pulls
one bitline to ground, and as the word line rises a MIM capacitor on the
driver's common source is kicked low. That takes the driven bitline 80 to
250 mV below ground for a short transient, while the selected cell flips,
and the cell's own pull-up then charges it back within 0.1 to 0.2 ns. It runs from 1.62 to 1.98 V over -40 to 85 C on the kit's
1.8 V devices, with no trim.

## Block diagram

```
 CLK CE WE A[3:0] D[15:0] PD                          Q[15:0] READY
  |   |  |    |      |     |                             ^      ^
 +v---v--v----v------v-----v-----------------------------+------+---+
 | bogsel_ctrl (sky130_fd_sc_hd on VDD): dlclkp clock gates, A, D,  |
 | WE, TOGGLE registers, SLEEP and wake state, READY, Q isolation   |
 +--+---------+--------+---------+---------+-----------------^------+
    | GCLK,   | A_R    | D_R     | SLEEP   | HDR_B           | Q_SA, VDDP_OK
    | WE_R,   |        |         |         |                 |
    | WEB_R,  |        |         |         |                 |
    | TOGGLE  |        |         |         |                 |
 +--v------+ +v------+ |         |   +-----v------+          |
 | timing  | | pre-  | |         |   | power_gate |--VDDP----+-> periphery
 | chain,  | | decode| |         |   | header and |
 | replica,| | row   | |         |   | rail-good  |
 | boost   | | driver| |         |   +------------+
 +--+------+ +--+----+ |         |
    | PCH_B WLEN SAE WPH         | WL[15:0]
    | WEN BOOST_B                |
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
| Q[15:0] | out | read data, held until the next read; 0 while asleep; after wake-up and until the first read it is not defined (it can show the sense amplifiers' earlier state) |
| READY | out | high while the macro is awake |
| VDD, VSS | supply | 1.62 to 1.98 V |

A request presented at the edge that ends power-down is served, so a user
holds its request until READY is high. CLK should be held low in power-down.

## Results

The figures below come from the `signoff run signoff/bogsel.toml` step of one
`.ci/run` in a clean clone of commit 55bc563, read from that run's
values.csv. Later commits change documents, the pending list's text,
comments, and the rewrite bench's measure and its tests, and set the
model's default parameters to that run's tt figures (the model bench passes
every parameter itself; the logic bench and the script tests, which use the
defaults, pass with them). The clean-clone CI run of c91a76d, with the
changed measure, gave the same rewrite, assist, pattern, access, wake, power
and model figures.
The run of 55bc563 ended SIGNOFF OPEN: every row of the specification and of our
own that gates is met, and the open items are those of `signoff/pending`
(the assist's Vmin at fs_cold, the read bench against the slowest read of
the pattern, the rail-good detector's current with VDDP parked, the stretch
access row at ss, a planted fault that no row catches, and metal1 under
Cboost that the kit's capm.10 lines mark). The column is
drawn and extracted (capacitance only) and stands in every bench that uses
the macro or its column. The controller's standard cells are simulated as
their own layouts in the kit extract, with junction areas and the cells'
wiring (capacitance only). The decoder, timing chain and power gate are
schematics with estimated wire loads, and the snm and offset benches
simulate the bitcell and the sense amplifier schematics alone. Each Q and
READY drives one sky130_fd_sc_hd__inv_1, and the inputs come through 500 ohm
with 0.1 ns edges. The assist, rewrite, write and assist_gain benches time
each write as the macro does, from GCLK through the registers and the timing
chain into sixteen columns.

| Row | Limit | tt | Worst over its corners | Status |
|---|---|---|---|---|
| function_typical, pattern bit errors | 0 bits | 0 | 0 (tt) | met |
| function, pattern bit errors | 0 bits | 0 | 0 at every corner | met |
| access_time, CLK to valid Q | at most 5 ns | 2.19 ns | 3.58 ns (ss) | met |
| access_time_stretch | at most 3 ns (stretch) | 2.19 ns | 3.58 ns (ss) | missed at ss |
| read_snm, 40 seeds a corner, 1.62 V | at least 120 mV | 338.0 mV | 263.7 mV (sf_hot) | met |
| nbl_dip, the side nearer a bound | 80 to 250 mV | 138.5 mV | 124.4 (ff) to 140.7 mV (fs_cold) | met |
| nbl_trip (own), below ground at the trip | at least 0 mV | 122.7 mV | 47.8 mV (ff) | met |
| nbl_rise (own), above ground before the trip | at most 5 mV | 0 mV | 0 mV | met |
| assisted_write, 40 seeds at ss and fs_cold | every sample written | | 80 of 80 | met |
| write_disturb, 40 seeds at ff and sf_hot | 0 cells | | 0 in 80 | met |
| assisted_write_1v5, 40 seeds at 1.5 V | every sample written (stretch) | | 80 of 80 | met |
| assist_gain (own), 8 seeds, fs_cold, 1.05 V | every sample written | | 8 of 8 (1 of 8 plain) | met |
| rewrite_dip_least, rewrite_dip_most (own), writes that flip and that flip nothing | 80 to 250 mV | 138.7 to 191.7 mV | 127.1 (ff) to 211.7 mV (sf_hot) | met |
| the same at 1.98 V, -40 and 85 C, tt and ss (own) | 80 to 250 mV | | 127.7 (tt, 85 C) to 221.4 mV (ss, -40 C) | met |
| rewrite_cells (own), cells left wrong | 0 cells | 0 | 0 | met |
| macro_dip_least, macro_dip_most (own), pattern | 80 to 250 mV | 130.6 to 156.0 mV | 117.3 (ss) to 163.3 mV (fs_cold) | met |
| footer_off_level (own), pattern | at most 30 mV | -11.4 mV | 5.1 mV (ff) | met |
| footer_lead (own), pattern | at least 20 ps | 118.5 ps | 53.7 ps (ff) | met |
| plate_before_trip (own), pattern | at least 0 ps | 135.8 ps | 113.8 ps (sf_hot) | met |
| select_off (own), pattern | at most 100 mV | 9.1 mV | 9.1 mV (tt) | met |
| wen_in_pattern_reads, wen_in_reads (own) | at most 10% | 0.10, 0.13% | 0.14% (ff), 0.18% (ff) | met |
| wake_up, PD falling to first correct read | at most 20 ns | 17.15 ns | 18.86 ns (ss) | met |
| wake_bits, wake_ready (own) | 0 | 0 | 0 at every corner | met |
| rail_good_trip (own) | 80 to 92% of VDD | 84.8% | 82.9 (sf_hot) to 87.4% (fs_cold) | met |
| wake_droop (own) | at most 50 mV | 36.5 mV | 42.9 mV (sf_hot) | met |
| pd_leakage, ff, 1.98 V, 85 C | at most 5 uA | | 2.93 uA (ff) | met |
| average_power, 50 MHz, tt, mean over random traffic | at most 500 uW | 494.4 uW | 494.4 uW | met |
| model_access, model against transistors | at most 15% | 0.46% | 1.89% (ss) | met |
| logic_bench, logic_reset | 0 | 0 | | met |
| flow_setup, flow_hold, slow and fast | at least 0 ns | 2.31, 0.161 ns | | met |
| flow_violations | 0 | 0 | | met |
| read_split (own), smallest split at SAE | at least 100 mV | 445 mV | 353 mV (fs_cold) | met |
| read_bits, power_bits (own) | 0 bits | 0 | 0 | met |
| sense_offset (own), 40 seeds a corner | sigma at most 15 mV | 10.33 mV | 10.33 mV (tt) | met |
| sense_offset_drawn (own), drawn amplifier | at most 20 mV | 2.5 mV | 3.5 mV (ss, fs_cold) | met |
| write_pulse (own), at ss and fs_cold | at least 1.5 ns | | 1.546 ns (fs_cold) | met |
| column_read (own), 40 seeds at fs_cold | 0 bits | | 0 in 40 | met |

The power bench runs sixteen write-read pairs of random traffic (rows, data
and the array's contents drawn by `scripts/gen_traffic.tcl`, seed 1), its
reads all return the right word (power_bits), and its figure includes
driving Q. Seeds 2 and 3 gave 494.2 and 497.0 uW (single `signoff sim`
runs on the circuit of ac8d876, before CVNEG). The pattern at ss reads its
slowest word in 3.66 ns, 81 ps after the read bench's worst read
(`read_worst` in `signoff/pending`).

The datasheet is `doc/datasheet.rst`. `doc/model.rst` gives the model and
its equations, `doc/controller.rst` the controller and its bench, and
`doc/flow.rst` the flow.

The read path on the extracted column, with the time of each stage after
CLK, is in `doc/read_path.rst`. The write path on the macro's own timing and
the assist's margin with and without the boost are in
`doc/assist_margin.rst`, and the crossings of the supply, temperature and
passive ranges in `doc/crossings.rst`.

## Column layout

`layout/column.tcl` draws the column in Magic from the leaf netlists, and
`signoff/column.toml` checks it alone: zero DRC errors in the kit's KLayout
deck and Magic's full rules, an LVS match, and one row on the extracted
column (`benches/column_alone.sp`, an assisted write and two reads, 0 bit
errors at all five corners). `doc/layout.rst` describes the layout and gives
its extracted figures. With a 2.0 um Cboost and a 3.2 um CVNEG from VNEG to
VSS, on the macro's own timing, writes that flip the cell dip the driven
bitline 124.4 mV (ff) to 140.7 mV (fs_cold) in the assist bench, and writes
of the word that the row already holds go no deeper than 221.4 mV (ss at
1.98 V and -40 C) in the rewrite bench (clean-clone CI run of 55bc563).

| Figure | Value |
|---|---|
| size | 22.5 um by 90.4 um (the GDS bounding box) |
| BL, BLB wiring | 17.6 fF, 17.0 fF |
| all wiring | 173.3 fF |

## Building and testing

Two commands, from the repository's root, with the kit under `$PDK_ROOT`:

```
make          # build everything and run the main job, the pattern bench at tt
make test     # build, run the script tests and sign off every configuration
```

`make` netlists the leaf schematics, synthesizes the controller, types out the
generated netlists and stimuli, draws the column (`make layout`), and runs the
pattern bench at tt. `make plots` redraws the pictures in `doc/`, the
datasheet's curves among them from the run folders of the last `make test`
(`scripts/plots.tcl`, with gnuplot). `make test`
builds everything, runs our own script tests (`make unit`), prints
`signoff/pending`, checks the lists and then runs `signoff run` on each
configuration in `signoff/`. `signoff/met` holds every row that has been met,
and never loses one; `scripts/check_lists.tcl` fails where one of them stands
on `signoff/pending`, where a pending row of the specification names other
than one row, or where a line of either list can't be read. CI calls `.ci/run`, which
installs what it needs and runs `make test`.

`make flow` runs the controller through the stock OpenROAD flow into
`build/flow` and prints its slack and violations, the same as the `flow`
bench (`doc/flow.rst`). `make plots` also redraws `doc/ctrl_layout.png` from
its GDS.

`make logic` runs the controller's bench alone, and `make crossings` runs each
block's shortest bench at the crossing corners (`doc/crossings.rst`).
`make energy` runs outside CI (about 12 CPU minutes). It runs the 50 MHz
power stimulus with idle cycles on a copy of the macro with an ammeter on
each block's supply (`spice/bogsel_metered.spice`, generated with the macro
by `scripts/gen_macro.tcl`) and prints the energy of a read, a write and an
idle cycle by block, which the datasheet tabulates.
`make assist-margin` runs outside CI. It writes the 40 mismatch samples at
fs_cold with and without the Tran-NBL boost, at three supplies with the
1.5 ns pulse and six shorter pulses at 1.62 V, and prints one summary line
for each case into `build/margin/summary.txt`. Its results are in
`doc/assist_margin.rst`.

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
| flow/ | OpenROAD flow configuration and constraints of the controller |
| model/ | real-number SystemVerilog model of the macro |
| benches/ | ngspice decks; `*.vec` cycle tables and the stimuli generated from them |
| scripts/ | generators and the measurement scripts that turn waveforms into figures |
| tests/ | tests of those scripts, with their inputs in tests/cases/ |
| signoff/ | configuration, a copy of the locked limits, and the pending list |

## Run time

The table gives the wall time of each bench's runs in the clean-clone CI
run of commit 55bc563, from the times its run folders were written.
Every ngspice run takes one core, so this is close to its CPU time, with
eight runs side by side. The command benches (wake, model, flow, logic,
assist_gain) keep such folders too.

| Bench | Runs in CI | Seconds of one run | CPU minutes in CI, about |
|---|---|---|---|
| write, data 1 and data 0 on the chain's timing | 240 | 35.0 | 140 |
| wake (t_R deck, collapsed-rail wake with 16 reads, four 1 us events) | 5 corners | 842 | 70 |
| pattern (40 cycles at 100 MHz, reads right after writes, PD after a write) | 5 corners | 833 | 69 |
| read (with reads right after writes) | 5 corners | 429 | 36 |
| assist_gain (two write decks a seed at 1.05 V) | 8 samples | 259 | 35 |
| column_read | 40 samples at fs_cold | 51 | 34 |
| model (block decks, a 6-cycle whole-macro read, Icarus) | 5 corners | 368 | 31 |
| power (50 MHz, 16 random write-read pairs) | tt | 1314 | 22 |
| offset, offset_column | 200 and 5 | 3.6 and 16.9 | 13.5 |
| rewrite (four writes, flipping and not) | 5 corners and 4 at 1.98 V | 63 | 9.4 |
| snm, assist | 200 and 5 | 0.8 and 31.5 | 5.3 |
| leakage (100 us) | ff | 274 | 4.6 |
| flow (stock OpenROAD flow on the controller, one thread) | once | 193 | 3.2 |
| logic (Icarus, two runs of the controller bench) | once, no corners | 3 | 0.1 |

The whole `.ci/run` of that commit, with the build, the script tests, the
bogsel sign-off and its four faults, and the column configuration, took
27,251 s of user and 659 s of system CPU time (465 CPU minutes) and
3,719 s (62 minutes) on the 8-core machine. That is well over the 165 CPU
minutes that CI may take, and on two cores it would take about four hours:
the run-time budget is not met by this design. The run of ac8d876 took 372
CPU minutes. Every bench's runs took 1.2 to 1.6 times as long as there (the
flow 2.2 times), also those of benches that the later commits did not
change (wake, leakage, offset, flow), so most of the difference is the
machine; the rewrite bench adds 9.4 minutes. The run of 54c40d2 took 262
CPU minutes. Most of a write run is ngspice's set-up of the kit's devices (the
expansion of its netlist), which grows faster than their number; in a
development profile of one write deck (not kept), the kit cells' 777
extracted wiring capacitors took about a third of that expansion.

Every bench uses KLU, which gave the same waveforms as the
default sparse solver at about twice the speed. The pattern and power
benches limit the time step to 0.1 ns, the wake bench to 50 ns, the write
bench to 50 ps and the assist bench to 20 ps. The pattern, read, power,
assist and write benches and the model's whole-macro decks also use device
bypass, which saved about a fifth of their
CPU time and moved the access time by at most 1 ps (doc/design_notes.rst,
"Time step against CPU time"). Every whole-macro deck starts from its
presets with `uic`. With 8 ngspice runs
side by side a whole-macro run takes about 2.5 GB, so a CI machine needs
about 21 GB free. `signoff run signoff/column.toml` takes under a minute:
DRC, LVS, the column bench at five corners and the planted BLB via fault.

The tools come with the machine image: ngspice 45, xschem, Yosys, Icarus
Verilog, Magic, KLayout and signoff. `.ci/run` installs Tcl and make from
Debian where they are missing. `make plots` also needs gnuplot (Debian's
gnuplot-nox), which CI does not use.
