# Written and flipped cells of the write bench
# usage: tclsh scripts/write_cells.tcl START_NS [WAVES]
#   START_NS: a time before the word line rises, where the starting data is checked
#   WAVES: time, v(vdd), then q and qb of cells 0 to 15 of the column; cell 0
#   is written from Q=0 to Q=1, and cells 1 to 15 hold Q=0 on the driven side.
# A cell holds a value only when its nodes are at least half the supply apart.

source [file join [file dirname [info script]] vectors.tcl]

if {$argc < 1 || $argc > 2} { vectors::fail "usage: write_cells.tcl START_NS \[WAVES\]" }
set start [lindex $argv 0]
if {![string is double -strict $start]} { vectors::fail "bad start time '$start'" }
set wave_path [vectors::wave_path [lindex $argv 1] write_cells.txt]

set names [list v(vdd)]
for {set cell 0} {$cell < 16} {incr cell} {
    lappend names v(xcolumn.q$cell) v(xcolumn.qb$cell)
}
set rows [vectors::read_waves $wave_path $names]
set first ""
foreach row $rows {
    if {[lindex $row 0] >= $start} { set first $row; break }
}
if {$first eq ""} { vectors::fail "the run ends before $start ns" }
set last [lindex $rows end]
set half [expr {[lindex $last 1] / 2.0}]

# The selected cell must start from the opposite data
if {[lindex $first 3] - [lindex $first 2] < $half} {
    vectors::fail "the selected cell did not start with Q = 0"
}

set written [expr {[lindex $last 2] - [lindex $last 3] > $half}]
set flipped 0
set weakest ""
for {set cell 1} {$cell < 16} {incr cell} {
    set q [lindex $last [expr {2 + 2 * $cell}]]
    set qb [lindex $last [expr {3 + 2 * $cell}]]
    if {$qb - $q < $half} { incr flipped }
    if {$weakest eq "" || $qb - $q < $weakest} { set weakest [expr {$qb - $q}] }
}
puts "written = $written"
puts "flipped = $flipped"

# Analog figures behind the counts, so that mismatch shows between samples:
# when the selected cell crosses over, and the least split any held cell had
set flip_time ""
set least ""
foreach row $rows {
    if {$flip_time eq "" && [lindex $row 2] > [lindex $row 3]} { set flip_time [lindex $row 0] }
    for {set cell 1} {$cell < 16} {incr cell} {
        set split [expr {[lindex $row [expr {3 + 2 * $cell}]] - [lindex $row [expr {2 + 2 * $cell}]]}]
        if {$least eq "" || $split < $least} { set least $split }
    }
}
if {$flip_time ne ""} { puts [format "flip_ns = %.4f" $flip_time] }
puts [format "held_split_v = %.6f" $least]
