source [file join [file dirname [info script]] schgen.tcl]

sch::begin
sch::note {Two one-of-four predecoders}
sch::pins ipin {A_R0 A_R1 A_R2 A_R3}
sch::pins opin {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3}
sch::pins iopin {VDDP VSS}

# address complements
sch::inv MI0 A_R0 A_B0 1 0.5 0.15 {one NAND input and light wire} {}
sch::inv MI1 A_R1 A_B1 1 0.5 0.15 {same as MI0} {}
sch::inv MI2 A_R2 A_B2 1 0.5 0.15 {same as MI0} {}
sch::inv MI3 A_R3 A_B3 1 0.5 0.15 {same as MI0} {}
sch::newrow

# PA from A_R1 A_R0, PB from A_R3 A_R2
foreach {group high low} {PA 1 0 PB 3 2} {
    for {set code 0} {$code < 4} {incr code} {
        set in_high [expr {$code & 2 ? "A_R$high" : "A_B$high"}]
        set in_low [expr {$code & 1 ? "A_R$low" : "A_B$low"}]
        sch::nand M${group}G$code [list $in_high $in_low] ${group}_B$code 1 1 \
            "drives one output inverter" ""
        sch::inv M${group}O$code ${group}_B$code $group$code 2 1 0.15 \
            "four row NAND3 gates and wire" ""
        sch::newrow
    }
}

sch::write [lindex $argv 0]
