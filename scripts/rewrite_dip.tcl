# Tran-NBL dip of the driven bitline in writes that flip the selected cell and
# in writes of the word it already holds, and the cells left wrong
# usage: tclsh scripts/rewrite_dip.tcl [ONE_FLIP ONE_HELD ZERO_FLIP ZERO_HELD]
#   each a waveform of one write of data 1 (BLB driven) or 0 (BL driven):
#   time, v(vdd), v(wl0), v(xcolumn.bl), v(xcolumn.blb), and v(xcolumn.qR)
#   with v(xcolumn.qbR) for rows 0 to 15. Every cell must end holding the data.

source [file join [file dirname [info script]] vectors.tcl]

set writes {one_flip 1 one_held 1 zero_flip 0 zero_held 0}
if {$argc != 0 && $argc != 4} { vectors::fail "usage: rewrite_dip.tcl \[ONE_FLIP ONE_HELD ZERO_FLIP ZERO_HELD\]" }

set names {v(vdd) v(wl0) v(xcolumn.bl) v(xcolumn.blb)}
for {set row 0} {$row < 16} {incr row} { lappend names v(xcolumn.q$row) v(xcolumn.qb$row) }

# Depth below ground (mV) of the driven line after WL0 rises, and the cells
# whose Q does not end at the data
proc write_figures {path data} {
    set rows [vectors::read_waves $path $::names]
    set line [expr {$data ? 4 : 3}]
    set half [expr {[lindex $rows end 1] / 2.0}]
    set rise ""
    foreach crossing [vectors::crossings $rows 2 $half] {
        if {[lindex $crossing 1] eq "rise"} { set rise [lindex $crossing 0]; break }
    }
    if {$rise eq ""} { vectors::fail "$path: WL0 never rises" }
    set lowest ""
    foreach row $rows {
        if {[lindex $row 0] < $rise} continue
        set value [lindex $row $line]
        if {$lowest eq "" || $value < $lowest} { set lowest $value }
    }
    set wrong {}
    set last [lindex $rows end]
    for {set cell 0} {$cell < 16} {incr cell} {
        set q [lindex $last [expr {5 + 2 * $cell}]]
        set qb [lindex $last [expr {6 + 2 * $cell}]]
        if {($q > $qb) != $data} { lappend wrong $cell }
    }
    return [list [expr {-1000.0 * $lowest}] $wrong]
}

set least ""
set most ""
set cells_wrong 0
set index 0
foreach {write data} $writes {
    set path [vectors::wave_path [lindex $argv $index] rewrite_$write.txt]
    incr index
    lassign [write_figures $path $data] depth wrong
    puts [format "dip_%s_mv = %.2f" $write $depth]
    foreach cell $wrong { puts "write $write left row $cell wrong" }
    incr cells_wrong [llength $wrong]
    if {$least eq "" || $depth < $least} { set least $depth }
    if {$most eq "" || $depth > $most} { set most $depth }
}
puts [format "dip_least_mv = %.2f" $least]
puts [format "dip_most_mv = %.2f" $most]
puts "cells_wrong = $cells_wrong"
