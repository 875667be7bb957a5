# Energy of each kind of cycle between the marks from and to, for the supply and each ammeter
# usage: tclsh scripts/energy.tcl VECTORS [WAVES]
#   WAVES: time, i(vsupply) and i(vmeter_NAME) columns, as the energy benches write them
# A cycle runs from its CLK rising edge to the next. The ammeters on the
# VDD side are ctrl, gate, array and sense_vdd; all others sit behind the
# header, so the header's own energy is gate less all of them.

source [file join [file dirname [info script]] vectors.tcl]

if {$argc < 1 || $argc > 2} { vectors::fail "usage: energy.tcl VECTORS \[WAVES\]" }
set table [vectors::read [lindex $argv 0]]
set wave_path [vectors::wave_path [lindex $argv 1] energy.txt]
set supply [vectors::supply]
lassign [vectors::window $table [lindex $argv 0]] from to
set period [dict get $table period]

# Columns: the supply, then every ammeter in the file's order
set header [vectors::wave_header $wave_path]
if {"i(vsupply)" ni $header} { vectors::fail "$wave_path has no column i(vsupply)" }
set meters {}
foreach name $header {
    if {[regexp {^i\(vmeter_([a-z_]+)\)$} $name -> meter]} { lappend meters $meter }
}
if {[llength $meters] == 0} { vectors::fail "$wave_path has no ammeter column" }
if {"gate" ni $meters} { vectors::fail "$wave_path has no ammeter on the power gate" }
set names [list i(vsupply)]
foreach meter $meters { lappend names i(vmeter_$meter) }
set rows [vectors::read_waves $wave_path $names]
set supply_side {ctrl gate array sense_vdd}

# Energy of one column over one cycle, pJ. The supply's branch current is
# negative while it delivers power; an ammeter's is positive.
proc cycle_energy {column sign start} {
    global rows period supply
    set current [vectors::average $rows $column $start [expr {$start + $period}]]
    return [expr {$sign * $current * $supply * $period * 1e3}]
}

set kinds {R read W write - idle}
foreach {op kind} $kinds { set count($kind) 0 }
foreach cycle [dict get $table cycles] {
    set rise [dict get $cycle rise]
    if {$rise < $from || $rise >= $to} continue
    if {$rise + $period > $to + 1e-6} { vectors::fail "the cycle at $rise ns runs past the mark to" }
    set kind [dict get $kinds [dict get $cycle op]]
    incr count($kind)
    set total($kind,supply) [expr {[cycle_energy 1 -1 $rise] + \
        ([info exists total($kind,supply)] ? $total($kind,supply) : 0.0)}]
    set column 1
    foreach meter $meters {
        incr column
        set key $kind,$meter
        set total($key) [expr {[cycle_energy $column 1 $rise] + \
            ([info exists total($key)] ? $total($key) : 0.0)}]
    }
}
if {$count(read) == 0 || $count(write) == 0} {
    vectors::fail "the window from $from to $to ns holds $count(read) reads and $count(write) writes"
}

foreach {op kind} $kinds {
    if {$count($kind) == 0} continue
    set n $count($kind)
    puts [format "e_%s_pj = %.4f" $kind [expr {$total($kind,supply) / $n}]]
    set behind 0.0
    foreach meter $meters {
        set energy [expr {$total($kind,$meter) / $n}]
        puts [format "e_%s_pj_%s = %.4f" $kind $meter $energy]
        if {$meter ni $supply_side} { set behind [expr {$behind + $energy}] }
    }
    puts [format "e_%s_pj_header = %.4f" $kind [expr {$total($kind,gate) / $n - $behind}]]
    puts "cycles_$kind = $n"
}

# Alternating reads and writes, as the power row runs them
set alternating [expr {($total(read,supply) / $count(read) + $total(write,supply) / $count(write)) / 2.0}]
puts [format "p_alternating_uw = %.3f" [expr {$alternating / $period * 1e3}]]
