# Sense-amplifier offset from the bisection trials of benches/offset.sp
# usage: tclsh scripts/offset.tcl [TRIALS]   (TRIALS: split_mv q_sa_v, one trial a line)

source [file join [file dirname [info script]] vectors.tcl]

if {$argc > 1} { vectors::fail "usage: offset.tcl \[TRIALS\]" }
set path [vectors::wave_path [lindex $argv 0] offset_trials.txt]
set supply [expr {2.0 * [vectors::threshold]}]
if {![file readable $path]} { vectors::fail "no trials file $path" }

set handle [open $path r]
set header [regexp -all -inline {\S+} [gets $handle]]
if {$header ne {split_mv q_sa_v}} { vectors::fail "$path does not start with split_mv q_sa_v" }

# Each trial must have resolved to a full logic level
set read_low {}
set read_high {}
set number 1
while {[gets $handle line] >= 0} {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    if {[llength $fields] != 2} { vectors::fail "$path:$number: a trial has a split and a Q_SA level" }
    lassign $fields split level
    foreach value $fields {
        if {![string is double -strict $value]} { vectors::fail "$path:$number: '$value' is no number" }
    }
    if {$level < 0.2 * $supply} {
        lappend read_low $split
    } elseif {$level > 0.8 * $supply} {
        lappend read_high $split
    } else {
        vectors::fail "$path:$number: Q_SA at [format %.3f $level] V did not resolve"
    }
}
close $handle

if {[llength $read_low] == 0} { vectors::fail "no trial read 0, so the offset is below the searched range" }
if {[llength $read_high] == 0} { vectors::fail "no trial read 1, so the offset is above the searched range" }

# The decision turns between the largest split read 0 and the smallest read 1
set below [tcl::mathfunc::max {*}$read_low]
set above [tcl::mathfunc::min {*}$read_high]
if {$below >= $above} {
    vectors::fail "split $below mV read 0 but $above mV read 1, so the decision is not monotonic"
}
if {$above - $below > 2.0} {
    vectors::fail "the decision turns between $below and $above mV, too wide a bracket for an offset"
}
puts [format "offset_mv = %.2f" [expr {($below + $above) / 2.0}]]
