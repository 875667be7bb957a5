source [file join [file dirname [info script]] schgen.tcl]

# Tap segments of the delay line: name and the weak length of each inverter pair
# T2 sets the split at SAE. Its 0.2 um weak devices give about 450 mV at
# fs_cold, the corner of least split, and keep the chain's mismatch from
# pulling SAE onto the word line (one minimum pair let one sample in 40 fire
# 0.05 ns after WL).
set segments {
    T1 {0.33}
    T2 {0.2}
    T3 {0.15}
    T4 {0.15}
    T5 {0.15}
    T6 {0.6}
    T7 {0.6 0.6 0.6 0.6}
    T8 {0.35 0.35}
}

sch::begin
sch::note {Access timing from GCLK rising}
sch::pins ipin {GCLK WE_R}
sch::pins opin {PCH_B WLEN SAE WEN BOOST_B}
sch::pins iopin {VDDP VSS}

# rising-edge pulse
sch::inv MGD1 GCLK GCLK_D1 0.84 0.42 0.3 {sets the length of the set pulse} {}
sch::inv MGD2 GCLK_D1 GCLK_D2 0.84 0.42 0.3 {same as MGD1} {}
sch::inv MGD3 GCLK_D2 GCLK_DB 0.84 0.42 0.3 {same as MGD1} {}
sch::nand MSP {GCLK GCLK_DB} SET_B 1 1 {drives one latch input} {}
sch::newrow

# access latch, set by GCLK rising and cleared from the line
sch::nand MLA {SET_B HOLD} ACTIVE 2 1 {drives the line, the precharge buffer and the power-up capacitor} {}
sch::nand MLH {ACTIVE RESET_B} HOLD 1 1 {latch feedback, light load} {}
sch::aoi22 MRS READ T6 WRITE T8 RESET_B 2 1 {two in series each way, one gate load} {}

# access kind
# WE_R drives one inverter only, so that its register gives READ a sharp edge.
sch::inv MRD WE_R READ 4 2 0.15 {four gate inputs, 22 um} {}
sch::inv MWI READ WRITE 2 1 0.15 {three gate inputs, 17 um} {}

# The latch must come up cleared when VDDP returns, or it runs a stray access
# while the rail ramps. Gate capacitance holds ACTIVE down and lifts HOLD with VDDP.
sch::nfet MUA 2 1 VSS ACTIVE VSS {about 17 fF, holds ACTIVE low while VDDP ramps}
sch::pfet MUH 2 1 VDDP HOLD VDDP {about 17 fF, lifts HOLD with VDDP}
sch::newrow

# Each pair is slow on the leading edge (weak NMOS, then weak PMOS) and fast on
# the trailing edge, so the line clears in a fraction of its delay once ACTIVE falls.
set node ACTIVE
set pair 0
foreach {tap lengths} $segments {
    set count [llength $lengths]
    set i 0
    foreach weak $lengths {
        incr i
        incr pair
        set out [expr {$i == $count ? $tap : "LINE$pair"}]
        sch::pfet MC${pair}AP 1 0.15 LINE${pair}_B $node VDDP {strong, clears the line}
        sch::nfet MC${pair}AN 0.42 $weak LINE${pair}_B $node VSS "L sets this pair's delay"
        sch::pfet MC${pair}BP 0.84 $weak $out LINE${pair}_B VDDP "L sets this pair's delay"
        sch::nfet MC${pair}BN 0.5 0.15 $out LINE${pair}_B VSS {strong, clears the line}
        set node $out
    }
}
sch::newrow

# bitline precharge off for the whole access
sch::inv MPC1 ACTIVE ACTIVE_B 2 1 0.15 {drives the output stage} {}
sch::inv MPC2 ACTIVE_B PCH_B 8 4 0.15 {48 precharge gates and wire} {}
sch::newrow

# word-line enable, T1 to T2 for a read and T6 to T7 for a write
# The read word line ends from the middle of the T2 pair, half a pair ahead of
# T2, because its end passes more gates than SAE. It then falls close to SAE.
# The split at SAE is all the latch uses, and a longer word line would only
# swing the bitline further.
# T1 must follow READ by a margin, or a write after a read opens its row early.
# READ enters the last gate but one, so that T1 can be placed as late as READ
# needs while WLEN still rises right after the decoder has settled.
sch::inv MWRE LINE2_B READ_END 0.84 0.42 0.15 {light load on the T2 pair's middle node} {}
sch::inv MWRI READ_END READ_END_B 1 0.5 0.15 {one gate input} {}
sch::inv MWWI T7 T7_B 2 1 0.15 {three NAND3 inputs (MWW, MEN, MBN), 18.5 um} {}
sch::nand MWR {T1 READ READ_END_B} WLEN_READ_B 4 6 {three in series, drives 16 um of output gate} {}
# A write word line waits for T6, so that WEN, up from T3, has pulled the
# driven bitline to ground before the boost fires at every corner.
# T6 is the slow edge of a long-channel pair, so the write gates take it
# through a buffer of their own.
sch::inv MWD1 T6 T6_N 1 0.5 0.15 {light load on T6} {}
sch::inv MWD2 T6_N T6_W 2 1 0.15 {MWD3 and MBN, 4 um, and the wire to the boost row} {}
# The write word line takes T6 from T6_D, two inverters after T6_W, and
# BOOST_B from T6_W through a small NAND3 and two inverters: both have three
# gates from T6_W, so the footers turn off while the word line's NAND gates
# still switch, and the two plate inverters of each write driver land the
# plate's fall on the word line's rise.
sch::inv MWD3 T6_W T6_WN 1 0.5 0.15 {one gate input} {}
sch::inv MWD4 T6_WN T6_D 2 1 0.15 {one NAND3 input, 10 um} {}
sch::nand MWW {T6_D WRITE T7_B} WLEN_WRITE_B 4 6 {same as MWR} {}
sch::nand MWO {WLEN_READ_B WLEN_WRITE_B} WLEN 8 8 {16 row NAND3 gates and the wire} {}
sch::newrow

# Tran-NBL boost, low over the write word-line window
# BOOST_B falls in step with WLEN_WRITE_B, so the footers it drives are off
# two gates before the plates fall, and the plates fall as the word line
# rises: the kick holds the driven bitline below ground while the selected
# cell flips and pours its high node into it. BOOST_B rises again three gates
# after T7_B, with the word line's end. The decision is a small NAND3, so
# WRITE, T7_B and T6_W, which switch in every access, carry little gate; a
# single strong NMOS gives BOOST_B its sharp fall. (A NAND3 of 14 um NMOS on
# T6_D did the same at about 5 uW more at 50 MHz, and a 9 um one turned the
# footers off too slowly at ff.)
sch::nand MBN {T6_W WRITE T7_B} BOOST_N 1 1.5 {one inverter input, 6 um} {}
sch::inv MBI BOOST_N BOOST 4 2 0.15 {MBD's 14 um} {}
sch::inv MBD BOOST BOOST_B 4 10 0.15 {16 footers and plate inverters, about 62 um of gate and the wire; the 10 um NMOS turns the footers off in one sharp edge} {}
sch::newrow

# sense enable for reads
sch::inv MSI T6 T6_B 1 0.5 0.15 {one gate input} {}
sch::nand MSN {T2 READ T6_B} SAE_B 4 6 {three in series, drives 36 um of output gate} {}
sch::inv MSO SAE_B SAE 24 12 0.15 {16 sense amplifiers, about 130 um of gate and the row wire} {}
sch::newrow

# write enable, T3 to T7
# WEN rises at T3, three pairs ahead of the write word line, once WE_R and D_R
# have settled (WRITE falls 0.3 to 0.5 ns before T3 in a read after a write),
# so the driven bitline is at ground before BOOST_B turns the footer off. It
# falls with the word line at T7, the two T8 pairs before the precharge returns,
# so the pull-downs are off when it does.
sch::nand MEN {T3 WRITE T7_B} WEN_B 3 3 {drives 9 um of output gate} {}
sch::inv MEO WEN_B WEN 6 3 0.15 {16 write drivers and sense amplifiers, about 72 um of gate and the WEN strap} {}

sch::write [lindex $argv 0]
