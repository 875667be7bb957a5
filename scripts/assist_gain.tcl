# Assist gain at one corner and sample: the assisted and the plain write decks on one mismatch draw
# usage: tclsh scripts/assist_gain.tcl   (run by signoff, once for each corner and sample)
# Both decks take the run's header, and with it its seed. They hold the same
# devices in the same order up to the plain deck's dummy BOOST_B load, which
# comes last, so the cells and drivers draw the same mismatch in both.

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] model_decks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} { model::fail "$name is not set" }
}
set root [file normalize [pwd]]
set run $env(SIGNOFF_DIR)
set cell_spice [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set netlist_cells [decks::subckts [decks::read_text $env(SIGNOFF_NETLIST)]]

# The kit's standard cells that a deck instantiates, from the kit's netlist.
# Parsing the whole library costs about 7 s a deck.
proc kit_cells {lines} {
    global cell_spice
    set names [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} [string tolower [join $lines \n]]]]
    set kept {}
    set inside 0
    set found {}
    foreach line [split [decks::read_text $cell_spice] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $names} {
            set inside 1
            lappend found [string tolower $name]
        }
        if {$inside} { lappend kept $line }
        if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0 }
    }
    foreach name $names {
        if {$name ni $found} { model::fail "the kit's netlist has no $name" }
    }
    return [join $kept \n]
}

# One deck in a folder of the run, with the run's header and cells
proc simulate {name deck} {
    global env root run netlist_cells
    set folder [file join $run $name]
    file mkdir $folder
    set lines [decks::expand [file join $root $deck] $root $netlist_cells]
    decks::write_text [file join $folder kit_cells.spice] "[kit_cells $lines]\n"
    set text "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include [file join $folder kit_cells.spice]\n"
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
