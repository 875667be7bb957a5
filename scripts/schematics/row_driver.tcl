source [file join [file dirname [info script]] schgen.tcl]

sch::begin
sch::note {Row decode and word-line driver}
sch::pins ipin {PA PB WLEN SLEEP}
sch::pins opin {WL}
sch::pins iopin {VDDP VSS}

# decode with WLEN
sch::pfet MPDA 1 0.15 WLB PA VDDP {parallel pull-up, not critical}
sch::pfet MPDB 1 0.15 WLB PB VDDP ""
sch::pfet MPDE 1 0.15 WLB WLEN VDDP ""
sch::nfet MNDE 1.5 0.15 WLB WLEN DEC1 {WLEN arrives last, so it sits nearest the output}
sch::nfet MNDB 1.5 0.15 DEC1 PB DEC2 {three in series, 1.5 um each}
sch::nfet MNDA 1.5 0.15 DEC2 PA VSS ""
sch::newrow

# word-line driver
# A read word line is short at sf_hot (slow PMOS, fast NMOS): with 3 and
# 1.5 um it peaked at 89% of VDDP there. With 4 and 3 um it reaches 95% and
# its width at half the supply there is unchanged (0.18 ns). Elsewhere the
# higher word line swings the bitlines further (split at SAE at ss 406 ->
# 490 mV) and the power bench at tt rose by 0.8 uW.
sch::pfet MPW 4 0.15 WL WLB VDDP {32 access gates and 8 fF of wire, full level within a short read pulse}
sch::nfet MNW 3 0.15 WL WLB VSS {fast word-line fall ends the pulse as the faster rise lengthens it}
sch::newrow

# power-down clamp
sch::nfet MNC 0.42 0.15 WL SLEEP VSS {gate on VDD, holds WL while VDDP is down}

sch::write [lindex $argv 0]
