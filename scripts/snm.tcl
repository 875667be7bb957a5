# Read SNM from two half-cell transfer curves by the rotated butterfly
#
# usage: tclsh scripts/snm.tcl ?RIGHT LEFT?
# RIGHT holds the sweep of Q and QB of the right half-cell, LEFT the sweep of QB
# and Q of the left one, as ngspice's wrdata writes them. Without arguments
# both are read from $SIGNOFF_DIR.

proc fail {message} {
    puts stderr "snm: $message"
    exit 1
}

# Two numeric columns, the first strictly rising. A header of names may come first.
proc read_curve {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] && ![string is double -strict [lindex [lindex $lines 0] 0]]} {
        set lines [lrange $lines 1 end]
    }
    set points {}
    set number 0
    foreach line $lines {
        incr number
        if {[llength $line] != 2} { fail "$path: data line $number has [llength $line] columns, not 2" }
        lassign $line sweep value
        if {![string is double -strict $sweep] || ![string is double -strict $value]} {
            fail "$path: data line $number is not numeric: $line"
        }
        if {[llength $points] && $sweep <= [lindex $points end 0]} {
            fail "$path: the sweep does not rise at data line $number"
        }
        lappend points [list $sweep $value]
    }
    if {[llength $points] < 3} { fail "$path: [llength $points] points, too few for a transfer curve" }
    return $points
}

# Points of a curve turned by 45 degrees, as {u v} with u rising. The left
# half-cell's curve runs the other way, so it is reversed.
proc rotate {points} {
    set turned {}
    foreach point $points {
        lassign $point x y
        lappend turned [list [expr {($x - $y) / sqrt(2.0)}] [expr {($x + $y) / sqrt(2.0)}]]
    }
    if {[lindex $turned 0 0] > [lindex $turned end 0]} { set turned [lreverse $turned] }
    set previous {}
    foreach point $turned {
        if {$previous ne "" && [lindex $point 0] <= $previous} {
            fail "a transfer curve rises somewhere, so it cannot be turned into a function"
        }
        set previous [lindex $point 0]
    }
    return $turned
}

proc interpolate {curve u} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $u} { set low $middle } else { set high $middle }
    }
    lassign [lindex $curve $low] u0 v0
    lassign [lindex $curve $high] u1 v1
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# The largest square in each eye has its diagonal along v, so each eye's SNM
# is the largest separation of the turned curves over u, divided by sqrt 2.
# Only lobes closed by a crossing on both sides count as eyes. The open ends
# beyond the stable points are tails, and a cell with one crossing has no eye.
# Two crossings mean that the sweep stops short of a stable point.
proc read_snm {right left} {
    set first {}
    foreach point $right {
        lassign $point q qb
        lappend first [list $q $qb]
    }
    set second {}
    foreach point $left {
        lassign $point qb q
        lappend second [list $q $qb]
    }
    set first [rotate $first]
    set second [rotate $second]

    set start [expr {max([lindex $first 0 0], [lindex $second 0 0])}]
    set stop [expr {min([lindex $first end 0], [lindex $second end 0])}]
    set grid {}
    foreach point [concat $first $second] {
        set u [lindex $point 0]
        if {$u >= $start && $u <= $stop} { lappend grid $u }
    }
    set grid [lsort -real -unique $grid]

    set eyes [dict create 1 0.0 -1 0.0]
    set sign 0
    set crossings 0
    set peak 0.0
    foreach u $grid {
        set separation [expr {[interpolate $first $u] - [interpolate $second $u]}]
        set here [expr {abs($separation) < 1e-12 ? 0 : ($separation > 0 ? 1 : -1)}]
        if {$here == 0} continue
        if {$here != $sign} {
            if {$crossings > 0 && $sign != 0} {
                dict set eyes $sign [expr {max([dict get $eyes $sign], $peak)}]
            }
            if {$sign != 0} { incr crossings }
            set sign $here
            set peak 0.0
        }
        set peak [expr {max($peak, abs($separation))}]
    }
    if {$crossings == 1} { return 0.0 }
    if {$crossings < 3} { fail "the curves cross $crossings times, so the sweep misses a stable point" }
    return [expr {min([dict get $eyes 1], [dict get $eyes -1]) / sqrt(2.0)}]
}

if {[llength $argv] == 2} {
    lassign $argv right_path left_path
} elseif {[llength $argv] == 0} {
    if {![info exists env(SIGNOFF_DIR)]} { fail "give RIGHT and LEFT, or set SIGNOFF_DIR" }
    set right_path [file join $env(SIGNOFF_DIR) snm_right.txt]
    set left_path [file join $env(SIGNOFF_DIR) snm_left.txt]
} else {
    fail "usage: tclsh scripts/snm.tcl ?RIGHT LEFT?"
}

set snm [read_snm [read_curve $right_path] [read_curve $left_path]]
puts [format "read_snm_mv = %.1f" [expr {1000.0 * $snm}]]
