source [file join [file dirname [info script]] schgen.tcl]

# Tap segments of the delay line: name and the weak length of each inverter pair
# T2 sets the split at SAE. Its 0.2 um weak devices give about 450 mV at
# fs_cold, the corner of least split, and keep the chain's mismatch from
# pulling SAE onto the word line (one minimum pair let one sample in 40 fire
# 0.05 ns after WL).
set segments {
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
sch::pins ipin {GCLK TOGGLE WE_R WEB_R}
sch::pins opin {PCH_B WLEN SAE WPH WEN BOOST_B TOGGLE_PD}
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
sch::nfet MUA 2 0.5 VSS ACTIVE VSS {about 9 fF, holds ACTIVE low while VDDP ramps}
sch::pfet MUH 2 0.5 VDDP HOLD VDDP {about 9 fF, lifts HOLD with VDDP}
sch::newrow

# Replica of one address bit's path through the predecoder, from a register
# of the address registers' kind in the controller, with the same gates and
# loads. TOGGLE flips at every access, so TOGGLE_PD settles with the slowest
# PA and PB. TOGGLE_PD is a pin only so that the level above gives it the
# predecoder outputs' wire estimate.
sch::inv MRI TOGGLE TOGGLE_B 1 0.5 0.15 {as MI0 of the predecoder} {}
sch::pfet MRLD1 2 0.15 VDDP TOGGLE VDDP {two NAND inputs that A_R0 also drives}
sch::nfet MRLD2 2 0.15 VSS TOGGLE VSS {same as MRLD1}
sch::nand MRG {VDDP TOGGLE_B} TOGGLE_PD_B 1 1 {as MPAG1, with the switching input at the foot} {}
sch::pfet MRLD3 1 0.15 VDDP TOGGLE_B VDDP {the other NAND input on A_B0}
sch::nfet MRLD4 1 0.15 VSS TOGGLE_B VSS {same as MRLD3}
sch::inv MRO TOGGLE_PD_B TOGGLE_PD 2 1 0.15 {as MPAO1} {}
sch::pfet MRLD5 1.6 0.15 VDDP TOGGLE_PD VDDP {with the latch, T1 gate and MRN, four row NAND3 PMOS inputs}
sch::nfet MRLD6 3.1 0.15 VSS TOGGLE_PD VSS {with the latch, T1 gate and MRN, four row NAND3 NMOS inputs}
sch::inv MRN TOGGLE_PD TOGGLE_PD_N 1 0.5 0.15 {two T1 gate inputs, 3 um} {}
sch::newrow

# TOGGLE_PD as it stood when the access began: a latch, open while the chain
# is at rest and closed by ACTIVE, which rises long before TOGGLE_PD can move
sch::pfet MRL1P1 0.42 0.15 MRL1_p TOGGLE_PD VDDP {minimum, one inverter load}
sch::pfet MRL1P2 0.42 0.15 REF_B ACTIVE MRL1_p {}
sch::nfet MRL1N2 0.42 0.15 REF_B ACTIVE_B MRL1_n {}
sch::nfet MRL1N1 0.42 0.15 MRL1_n TOGGLE_PD VSS {}
sch::inv MRLI REF_B REF 0.42 0.42 0.15 {keeper and two gate inputs} {}
sch::pfet MRL2P1 0.42 0.15 MRL2_p REF VDDP {keeper, minimum}
sch::pfet MRL2P2 0.42 0.15 REF_B ACTIVE_B MRL2_p {}
sch::nfet MRL2N2 0.42 0.15 REF_B ACTIVE MRL2_n {}
sch::nfet MRL2N1 0.42 0.15 MRL2_n REF VSS {}
sch::newrow

# T1 starts the line once ACTIVE is set and TOGGLE_PD has moved away from
# REF, that is once every register and predecoder output has settled.
# LINE1_B = not (ACTIVE and (TOGGLE_PD xor REF))
sch::pfet MT1PA 1 0.15 LINE1_B ACTIVE VDDP {clears the line as ACTIVE falls}
sch::pfet MT1P1 1 0.15 MT1_h TOGGLE_PD_N VDDP {equal and high}
sch::pfet MT1P2 1 0.15 LINE1_B REF_B MT1_h {}
sch::pfet MT1P3 1 0.15 MT1_l TOGGLE_PD VDDP {equal and low}
sch::pfet MT1P4 1 0.15 LINE1_B REF MT1_l {}
sch::nfet MT1NA 2 0.15 LINE1_B ACTIVE MT1_x {three in series, drives 7 um of NOR gate}
sch::nfet MT1N1 2 0.15 MT1_x TOGGLE_PD MT1_a {TOGGLE_PD rose}
sch::nfet MT1N2 2 0.15 MT1_a REF_B VSS {}
sch::nfet MT1N3 2 0.15 MT1_x TOGGLE_PD_N MT1_b {TOGGLE_PD fell}
sch::nfet MT1N4 2 0.15 MT1_b REF VSS {}
# WE_R and WEB_R settle to opposite levels, so T1 also waits until they
# differ: a register that mismatch slows far beyond the replica, as one did at
# 1.05 V, then delays the access instead of letting a stale READ open a read
# word line in a write. WE_OK_B = not (WE_R xor WEB_R)
sch::inv MWB WEB_R WEB_N 0.84 0.42 0.15 {one AOI input} {}
sch::aoi22 MWK WE_R WEB_N READ WEB_R WE_OK_B 2 1 {one NOR input, 7 um} {}
# T1 = not (LINE1_B or WE_OK_B)
sch::pfet MT1IP1 4 0.15 MT1I_p WE_OK_B VDDP {two in series, the T2 pair and the read word line's NAND3, about 11 um}
sch::pfet MT1IP2 4 0.15 T1 LINE1_B MT1I_p {}
sch::nfet MT1IN1 1 0.15 T1 LINE1_B VSS {clears T1 as the line clears}
sch::nfet MT1IN2 1 0.15 T1 WE_OK_B VSS {}
sch::newrow

# Each pair is slow on the leading edge (weak NMOS, then weak PMOS) and fast on
# the trailing edge, so the line clears in a fraction of its delay once ACTIVE falls.
set node T1
set pair 1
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
sch::inv MPC2 ACTIVE_B PCH_B 4 2 0.15 {48 precharge gates and wire} {}
sch::newrow

# word-line enable, T1 to T2 for a read and T6 to T7 for a write
# The read word line ends from the middle of the T2 pair, half a pair ahead of
# T2, because its end passes more gates than SAE. It then falls close to SAE.
# The split at SAE is all the latch uses, and a longer word line would only
# swing the bitline further.
# T1 must follow READ, or a write after a read opens its row early: READ enters
# MWK, so T1 waits for it as well as for WE_R and WEB_R.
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
sch::nand MWO {WLEN_READ_B WLEN_WRITE_B} WLEN 6 6 {16 row NAND3 gates and the wire} {}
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
sch::nand MSN {T2 READ T6_B} SAE_B 3 4.5 {three in series, drives 15 um of output gate} {}
sch::inv MSO SAE_B SAE 10 5 0.15 {16 sense amplifiers, about 130 um of gate and the row wire; no wider, since SAE_B switches in every read} {}
sch::newrow

# write phase for the sense amplifiers
# WPH cuts the PMOS of each amplifier's set and reset inverters from T1 of a
# write until after the line clears, so the driven bitline, which reaches SL
# or SLB through the open isolation, does not swing them. T1 comes after WRITE
# has settled, so a read right after a write does not raise WPH on a stale
# WRITE. The weak NMOS of MWPO lets WPH fall only once the precharge, which
# returns with the line's clearing, has lifted the bitline.
sch::nand MWPN {WRITE T1} WPH_B 1 1 {one inverter input} {}
sch::inv MWPO WPH_B WPH 4 0.42 0.15 {16 headers, 32 um of gate and the row wire; the weak NMOS slows the fall} {}
sch::newrow

# write enable, T3 to T7
# WEN rises at T3, three pairs ahead of the write word line, once WE_R and D_R
# have settled (WRITE falls 0.3 to 0.5 ns before T3 in a read after a write),
# so the driven bitline is at ground before BOOST_B turns the footer off. It
# falls with the word line at T7, the two T8 pairs before the precharge returns,
# so the pull-downs are off when it does.
sch::nand MEN {T3 WRITE T7_B} WEN_B 3 3 {drives 9 um of output gate} {}
sch::inv MEO WEN_B WEN 4 2 0.15 {16 write drivers, about 60 um of gate and the WEN wire} {}

sch::write [lindex $argv 0]
