source [file join [file dirname [info script]] schgen.tcl]

sch::begin
sch::note {Boost timing for Tran-NBL writes}
sch::pins ipin {WLEN WEN}
sch::pins opin {BOOST_B}
sch::pins iopin {VDDP VSS}

# boost window
sch::nand MG {WLEN WEN} BOOST_B 6 16 {holds 16 plate drivers and the wire high between writes} {one stage, like the row decoder, so BOOST_B tracks the word line over supply}

sch::write [lindex $argv 0]
