# Read path breakdown: each stage's first rise at half the supply after a CLK
# rising edge, and the bitline split of the read column at SAE
# usage: tclsh scripts/path.tcl FROM_NS [WAVES]
#   FROM_NS: the CLK rising edge taken is the first one after this time
#   WAVES: time, then v(CLK), GCLK, A_R, WL, SAE, Q_SA, Q, BL and BLB in that order
# Prints path_<stage>_ns from the CLK edge for every stage and path_split_mv.

source [file join [file dirname [info script]] vectors.tcl]

if {$argc < 1 || $argc > 2} { vectors::fail "usage: path.tcl FROM_NS \[WAVES\]" }
set from [lindex $argv 0]
if {![string is double -strict $from]} { vectors::fail "FROM_NS '$from' is no number" }
set wave_path [vectors::wave_path [lindex $argv 1] path_waves.txt]
set threshold [vectors::threshold]

set header [vectors::wave_header $wave_path]
set stages {gclk a_r wl sae q_sa q}
if {[llength $header] != 10} {
    vectors::fail "$wave_path has [expr {[llength $header] - 1}] signals, want CLK, six stages, BL and BLB"
}
set rows [vectors::read_waves $wave_path [lrange $header 1 end]]

# Time of a column's first crossing at or after a time, which must be a rise
proc first_rise {rows column after what} {
    foreach crossing [vectors::crossings $rows $column $::threshold] {
        lassign $crossing at direction
        if {$at < $after} continue
        if {$direction eq "rise"} { return $at }
        vectors::fail "$what falls at [format %.3f $at] ns before it rises"
    }
    vectors::fail "$what does not rise after [format %.3f $after] ns"
}

set clk [first_rise $rows 1 $from CLK]
set column 2
foreach stage $stages {
    set at [first_rise $rows $column $clk $stage]
    puts [format "path_%s_ns = %.4f" $stage [expr {$at - $clk}]]
    if {$stage eq "sae"} { set sae $at }
    incr column
}
set bl [vectors::value_at $rows 8 $sae]
set blb [vectors::value_at $rows 9 $sae]
puts [format "path_split_mv = %.2f" [expr {abs($bl - $blb) * 1000.0}]]
