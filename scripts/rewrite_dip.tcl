# Tran-NBL dip of the driven bitline in writes that flip the selected cell and
# in writes of the word it already holds, and the cells left wrong
# usage: tclsh scripts/rewrite_dip.tcl [ONE_FLIP ONE_HELD ZERO_FLIP ZERO_HELD]
#   each a waveform of one write of data 1 (BLB driven) or 0 (BL driven):
#   time, v(vdd), v(wl0), v(xcolumn.bl), v(xcolumn.blb), and v(xcolumn.qR)
#   with v(xcolumn.qbR) for rows 0 to 15. Row 0 must start at the complement
#   (flip) or at the data (held), rows 1 to 15 at the data, and WL0 must rise
#   and fall and the file run on at least 0.45 ns after that (the deck runs
#   0.5 ns on), or the file is refused. Every cell must end holding the data.
#
# The least dip is taken while WL0 is high, so that the select's turn-off
# after WL0 falls, which also pulls the driven line below ground, cannot
# stand in for a missing kick. The most dip takes every level from WL0's
# rise to the end of the run.

source [file join [file dirname [info script]] vectors.tcl]

set writes {one_flip 1 one_held 1 zero_flip 0 zero_held 0}
if {$argc != 0 && $argc != 4} { vectors::fail "usage: rewrite_dip.tcl \[ONE_FLIP ONE_HELD ZERO_FLIP ZERO_HELD\]" }

set names {v(vdd) v(wl0) v(xcolumn.bl) v(xcolumn.blb)}
for {set row 0} {$row < 16} {incr row} { lappend names v(xcolumn.q$row) v(xcolumn.qb$row) }

# Depth below ground (mV) of the driven line while WL0 is high and from WL0's
# rise to the end, and the cells whose Q does not end at the data
proc write_figures {path data flip} {
    set rows [vectors::read_waves $path $::names]
    set line [expr {$data ? 4 : 3}]

    # starting contents, as the deck's presets name the write
    set first [lindex $rows 0]
    for {set cell 0} {$cell < 16} {incr cell} {
        set want [expr {($cell == 0 && $flip) ? !$data : $data}]
        set q [lindex $first [expr {5 + 2 * $cell}]]
        set qb [lindex $first [expr {6 + 2 * $cell}]]
        if {($q > $qb) != $want} { vectors::fail "$path: row $cell does not start with Q = $want" }
    }

    set half [expr {[lindex $rows end 1] / 2.0}]
    set rise ""
    set fall ""
    foreach crossing [vectors::crossings $rows 2 $half] {
        lassign $crossing at edge
        if {$edge eq "rise" && $rise eq ""} { set rise $at }
        if {$edge eq "fall" && $rise ne "" && $fall eq ""} { set fall $at }
    }
    if {$rise eq "" || $fall eq ""} { vectors::fail "$path: WL0 has no rise and fall" }
    if {[lindex $rows end 0] - $fall < 0.45} { vectors::fail "$path: ends less than 0.45 ns after WL0 falls" }

    set in_pulse ""
    set after_rise ""
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $rise} continue
        set value [lindex $row $line]
        if {$after_rise eq "" || $value < $after_rise} { set after_rise $value }
        if {$t <= $fall && ($in_pulse eq "" || $value < $in_pulse)} { set in_pulse $value }
    }

    set wrong {}
    set last [lindex $rows end]
    for {set cell 0} {$cell < 16} {incr cell} {
        set q [lindex $last [expr {5 + 2 * $cell}]]
        set qb [lindex $last [expr {6 + 2 * $cell}]]
        if {($q > $qb) != $data} { lappend wrong $cell }
    }
    return [list [expr {-1000.0 * $in_pulse}] [expr {-1000.0 * $after_rise}] $wrong]
}

set least ""
set most ""
set cells_wrong 0
set index 0
foreach {write data} $writes {
    set path [vectors::wave_path [lindex $argv $index] rewrite_$write.txt]
    incr index
    lassign [write_figures $path $data [string match *_flip $write]] in_pulse after_rise wrong
    puts [format "dip_%s_mv = %.2f" $write $in_pulse]
    puts [format "dip_%s_after_rise_mv = %.2f" $write $after_rise]
    foreach cell $wrong { puts "write $write left row $cell wrong" }
    incr cells_wrong [llength $wrong]
    if {$least eq "" || $in_pulse < $least} { set least $in_pulse }
    if {$most eq "" || $after_rise > $most} { set most $after_rise }
}
puts [format "dip_least_mv = %.2f" $least]
puts [format "dip_most_mv = %.2f" $most]
puts "cells_wrong = $cells_wrong"
