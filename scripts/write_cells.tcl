# Written and flipped cells of the write bench, both data polarities
# usage: tclsh scripts/write_cells.tcl [-prefix NAME] START_NS [ONE_WAVES ZERO_WAVES]
#   NAME: printed before every figure as NAME_, for a second write in one run
#   START_NS: a time before the word line rises, where the starting data is checked
#   ONE_WAVES, ZERO_WAVES: time, v(vdd), then q and qb of cells 0 to 15 of the
#   column, for the write of data 1 and of data 0. Cell 0 is written from the
#   complement of the data, and cells 1 to 15 hold that complement.
# A cell holds a value only when its nodes are at least half the supply apart.
# The plain names take the worse polarity, as the rows read them.

source [file join [file dirname [info script]] vectors.tcl]

set prefix ""
if {[lindex $argv 0] eq "-prefix"} {
    set prefix [lindex $argv 1]
    if {![regexp {^[a-z]+$} $prefix]} { vectors::fail "bad prefix '$prefix'" }
    append prefix _
    set argv [lrange $argv 2 end]
    set argc [llength $argv]
}
if {$argc != 1 && $argc != 3} { vectors::fail "usage: write_cells.tcl \[-prefix NAME\] START_NS \[ONE_WAVES ZERO_WAVES\]" }
set start [lindex $argv 0]
if {![string is double -strict $start]} { vectors::fail "bad start time '$start'" }
set one_path [vectors::wave_path [lindex $argv 1] write_one.txt]
set zero_path [vectors::wave_path [lindex $argv 2] write_zero.txt]

# Split of a cell towards the data: positive once it holds the data
proc cell_split {row cell sign} {
    expr {$sign * ([lindex $row [expr {2 + 2 * $cell}]] - [lindex $row [expr {3 + 2 * $cell}]])}
}

# Figures of one write of data (1 or 0) as a dict
proc write_figures {path data start} {
    set names [list v(vdd)]
    for {set cell 0} {$cell < 16} {incr cell} {
        lappend names v(xcolumn.q$cell) v(xcolumn.qb$cell)
    }
    set rows [vectors::read_waves $path $names]
    set first ""
    foreach row $rows {
        if {[lindex $row 0] >= $start} { set first $row; break }
    }
    if {$first eq ""} { vectors::fail "$path ends before $start ns" }
    set last [lindex $rows end]
    set half [expr {[lindex $last 1] / 2.0}]

    set sign [expr {$data ? 1.0 : -1.0}]

    # Selected cell starts from the complement
    if {[cell_split $first 0 $sign] > -$half} {
        vectors::fail "$path: the selected cell did not start with Q = [expr {!$data}]"
    }

    set written [expr {[cell_split $last 0 $sign] > $half}]
    set flipped 0
    for {set cell 1} {$cell < 16} {incr cell} {
        if {-[cell_split $last $cell $sign] < $half} { incr flipped }
    }

    # Analog figures behind the counts, so that mismatch shows between samples
    set flip_time ""
    set least ""
    set previous ""
    foreach row $rows {
        set split [cell_split $row 0 $sign]
        if {$flip_time eq "" && $split > 0} {
            set flip_time [lindex $row 0]

            # zero crossing between the two samples
            if {$previous ne ""} {
                set t0 [lindex $previous 0]
                set before [cell_split $previous 0 $sign]
                set flip_time [expr {$t0 + (0.0 - $before) * ($flip_time - $t0) / ($split - $before)}]
            }
        }
        set previous $row
        for {set cell 1} {$cell < 16} {incr cell} {
            set held [expr {-[cell_split $row $cell $sign]}]
            if {$least eq "" || $held < $least} { set least $held }
        }
    }
    return [dict create written $written flipped $flipped flip_time $flip_time least $least]
}

set one [write_figures $one_path 1 $start]
set zero [write_figures $zero_path 0 $start]

foreach {name figures} [list one $one zero $zero] {
    puts "${prefix}written_$name = [dict get $figures written]"
    puts "${prefix}flipped_$name = [dict get $figures flipped]"
    if {[dict get $figures flip_time] ne ""} {
        puts [format "${prefix}flip_%s_ns = %.4f" $name [dict get $figures flip_time]]
    }
    puts [format "${prefix}held_split_%s_v = %.6f" $name [dict get $figures least]]
}

# Worse polarity
puts "${prefix}written = [expr {min([dict get $one written], [dict get $zero written])}]"
puts "${prefix}flipped = [expr {max([dict get $one flipped], [dict get $zero flipped])}]"
if {[dict get $one flip_time] ne "" && [dict get $zero flip_time] ne ""} {
    puts [format "${prefix}flip_ns = %.4f" [expr {max([dict get $one flip_time], [dict get $zero flip_time])}]]
}
puts [format "${prefix}held_split_v = %.6f" [expr {min([dict get $one least], [dict get $zero least])}]]
