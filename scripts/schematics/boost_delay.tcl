source [file join [file dirname [info script]] schgen.tcl]

sch::begin
sch::note {Boost timing for Tran-NBL writes}
sch::pins ipin {WLEN WEN}
sch::pins opin {BOOST_B}
sch::pins iopin {VDDP VSS}

# delay from WLEN
sch::inv MD1 WLEN WLD1 0.84 0.42 0.5 {long channel sets the boost delay} {}
sch::inv MD2 WLD1 WLD 0.84 0.42 0.5 {same as MD1} {}
sch::newrow

# boost window
sch::nand MG {WLD WEN WLEN} BOOST_N 1 1.5 {} {WLD arrives last, so it sits nearest the output}
sch::newrow

# output drive
sch::inv MB1 BOOST_N BOOST_I 2 1 0.15 {drives the output stage} {}
sch::inv MB2 BOOST_I BOOST_B 8 4 0.15 {16 footers, 16 plate inverters and 15 fF of wire} {sharp fall turns the footers off before the plates move}

sch::write [lindex $argv 0]
