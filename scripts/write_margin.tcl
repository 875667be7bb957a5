# Sums up the mismatch samples of one write run: how many wrote, and the slowest flip
# usage: tclsh scripts/write_margin.tcl FOLDER SAMPLES
#   FOLDER: the --out folder of one `signoff sim` run of a write bench. Every
#   spec/BENCH/*/post.log under it is one sample, with the figures of write_cells.tcl.
#   SAMPLES: how many samples the run must hold

source [file join [file dirname [info script]] vectors.tcl]

if {$argc != 2} { vectors::fail "usage: write_margin.tcl FOLDER SAMPLES" }
lassign $argv folder expected
if {![regexp {^[0-9]+$} $expected] || $expected == 0} { vectors::fail "bad sample count '$expected'" }

# A sample whose run crashed leaves no post.log, so the count must match
set logs [lsort [glob -nocomplain -directory $folder -- spec/*/*/post.log]]
if {[llength $logs] != $expected} {
    vectors::fail "[llength $logs] samples under $folder/spec, not $expected"
}

set samples 0
set written 0
set slowest ""
foreach polarity {one zero} { set slowest_$polarity "" }
foreach log $logs {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach name {written written_one written_zero} {
        if {![regexp -line "^$name = (\[01\])\$" $text -> value($name)]} {
            vectors::fail "$log has no $name"
        }
    }
    incr samples
    if {$value(written)} { incr written }

    # A sample that never flips has no flip time, and counts as unwritten above
    foreach polarity {one zero} {
        if {![regexp -line "^flip_${polarity}_ns = (\\S+)\$" $text -> flip]} continue
        if {![string is double -strict $flip]} { vectors::fail "$log: bad flip time '$flip'" }
        if {[set slowest_$polarity] eq "" || $flip > [set slowest_$polarity]} { set slowest_$polarity $flip }
        if {$slowest eq "" || $flip > $slowest} { set slowest $flip }
    }
}
puts "samples = $samples"
puts "written_samples = $written"
foreach polarity {one zero} {
    if {[set slowest_$polarity] ne ""} { puts [format "flip_%s_slowest_ns = %.4f" $polarity [set slowest_$polarity]] }
}
if {$slowest ne ""} { puts [format "flip_slowest_ns = %.4f" $slowest] }
