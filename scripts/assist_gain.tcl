# Assist gain at one corner and sample: the assisted and the plain write decks on one mismatch draw
# usage: tclsh scripts/assist_gain.tcl   (run by signoff, once for each corner and sample)
# Both decks take the run's header, and with it its seed. They hold the same
# devices in the same order up to the plain deck's dummy BOOST_B load, which
# comes last, so the cells and drivers draw the same mismatch in both.

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] model_decks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { model::fail "$name is not set" }
}
set root [file normalize [pwd]]
set run $env(SIGNOFF_DIR)
set netlist_cells [decks::subckts [decks::read_text $env(SIGNOFF_NETLIST)]]

# One deck in a folder of the run, with the run's header and cells
proc simulate {name deck} {
    global env root run netlist_cells
    set folder [file join $run $name]
    file mkdir $folder
    set lines [decks::expand [file join $root $deck] $root $netlist_cells]
    decks::require_kit_cells [lrange $lines 1 end] $netlist_cells
    set text "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text [join [lrange $lines 1 end] \n]\n
    decks::write_text [file join $folder run.sp] $text
    decks::write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
    decks::simulate $folder
    return $folder
}

# Figures of a measurement script on a folder's waves
proc measure {script args} {
    global root
    if {[catch {exec tclsh [file join $root scripts $script] {*}$args} text]} {
        model::fail "$script: $text"
    }
    return $text
}

set assisted [simulate assisted benches/write.sp]
set plain [simulate plain benches/write_no_assist.sp]

puts [measure write_cells.tcl 0.1 $assisted/write_one.txt $assisted/write_zero.txt]
puts [measure write_timing.tcl $assisted/write_one.txt $assisted/write_zero.txt]
puts [measure write_cells.tcl -prefix plain 0.1 $plain/write_one.txt $plain/write_zero.txt]
puts [measure write_timing.tcl -prefix plain $plain/write_one.txt $plain/write_zero.txt]
