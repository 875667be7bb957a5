# Block decks of the model bench, built from the project's decks and the run's cells

namespace eval decks {}

proc decks::read_text {path} {
    if {![file readable $path]} { model::fail "no file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc decks::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Names of the subcircuits in a netlist, lower case
proc decks::subckts {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\.subckt\s+(\S+)} [string tolower $text]] {
        lappend names $name
    }
    return $names
}

# A netlist without one of its subcircuits
proc decks::without {text cell} {
    if {$cell ni [decks::subckts $text]} { model::fail "the netlist has no $cell" }
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set inside 1 }
        if {!$inside} { lappend kept $line }
        if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0 }
    }
    set kept [join $kept \n]
    if {$cell in [decks::subckts $kept]} { model::fail "could not take $cell out of the netlist" }
    return $kept
}

# Lines of a deck with the includes under benches/ inlined. Any other include
# that defines one of the run's cells is dropped, so that the run's own
# netlist (the extracted column among its cells) stands in for it.
proc decks::expand {path root cells} {
    set lines {}
    foreach line [split [decks::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> target]} {
            set target [file normalize [file join [file dirname $path] $target]]
            if {[string match "$root/benches/*" $target]} {
                lappend lines {*}[decks::expand $target $root $cells]
                continue
            }
            set shared 0
            foreach name [decks::subckts [decks::read_text $target]] {
                if {$name in $cells} { set shared 1 }
            }
            if {!$shared} { lappend lines ".include $target" }
            continue
        }
        lappend lines $line
    }
    return $lines
}

# The kit's standard cells that deck lines instantiate must come from the
# run's own netlist, where they are their layouts as extracted; a cell that
# the run does not carry fails rather than falling back on the kit's netlist
proc decks::require_kit_cells {lines cells} {
    set names [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} [string tolower [join $lines \n]]]]
    set missing {}
    foreach name $names {
        if {$name ni $cells} { lappend missing $name }
    }
    if {[llength $missing] > 0} { model::fail "the run's netlist has no [join $missing {, }]" }
    return $names
}

# Lines with the values of .param names replaced; each name must be found
proc decks::set_params {lines params} {
    set used {}
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            dict for {key value} $params {
                if {[regsub -nocase "(\\s)${key}=\\S+" $line "\\1${key}=$value" line]} { lappend used $key }
            }
        }
        lappend result $line
    }
    dict for {key value} $params {
        if {$key ni $used} { model::fail "no .param $key in the deck" }
    }
    return $result
}

# Runs a deck; any ngspice error fails the bench
proc decks::simulate {folder} {
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1"} message]} {
        model::fail "ngspice failed in $folder: $message"
    }
    set log [decks::read_text [file join $folder run.log]]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} { model::fail "$folder/run.log: $line" }
    }
    return $log
}
