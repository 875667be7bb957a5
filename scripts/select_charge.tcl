# Charge through the write driver's pull-downs after the precharge returns
# usage: tclsh scripts/select_charge.tcl VECTORS [WAVES]
#   WAVES (default $SIGNOFF_DIR/select_waves.txt): time, v(xbogsel.xcore.pch_b),
#   then for each saved column N the drain currents i_bl_N and i_blb_N of its
#   two pull-downs (XMNBL, XMNBLB), positive from the bitline into VNEG.
# For every write, the charge of each column is the integral of both drain
# currents from PCH_B falling through half the supply to the end of the
# write's cycle. select_charge_fc is the largest.

source [file join [file dirname [info script]] vectors.tcl]

if {$argc < 1 || $argc > 2} { vectors::fail "usage: select_charge.tcl VECTORS \[WAVES\]" }
set table [vectors::read [lindex $argv 0]]
set period [dict get $table period]
set wave_path [vectors::wave_path [lindex $argv 1] select_waves.txt]
set half [vectors::threshold]

set columns {}
foreach name [vectors::wave_header $wave_path] {
    if {[regexp {^i_bl_([0-9]+)$} $name -> column]} { lappend columns $column }
}
if {[llength $columns] == 0} { vectors::fail "$wave_path holds no pull-down current" }
set names [list v(xbogsel.xcore.pch_b)]
foreach column $columns { lappend names i_bl_$column i_blb_$column }
set rows [vectors::read_waves $wave_path $names]

set worst ""
set writes 0
foreach cycle [dict get $table cycles] {
    if {[dict get $cycle op] ne "W"} continue
    incr writes
    set rise [dict get $cycle rise]
    set end [expr {$rise + $period}]
    set window [vectors::slice $rows $rise $end]
    set released ""
    set precharge ""
    foreach crossing [vectors::crossings $window 1 $half] {
        lassign $crossing at way
        if {$released eq "" && $way eq "rise"} { set released $at }
        if {$released ne "" && $precharge eq "" && $way eq "fall"} { set precharge $at }
    }
    set where "the write of row [dict get $cycle addr] at [format %.1f $rise] ns"
    if {$released eq "" || $precharge eq ""} { vectors::fail "PCH_B does not rise and fall again in $where" }
    foreach column $columns {
        set index [expr {[lsearch -exact $columns $column] * 2 + 2}]
        set charge 0.0
        foreach offset {0 1} {
            # A and ns give nC; fC is 1e6 of that
            set mean [vectors::average $rows [expr {$index + $offset}] $precharge $end]
            set charge [expr {$charge + 1e6 * $mean * ($end - $precharge)}]
        }
        puts [format "%s, column %d: %.3e fC through the pull-downs after PCH_B falls at %.3f ns" \
            $where $column $charge $precharge]
        if {$worst eq "" || $charge > $worst} { set worst $charge }
    }
}
if {$writes == 0} { vectors::fail "[lindex $argv 0] has no write" }
puts [format "select_charge_fc = %.3e" $worst]
