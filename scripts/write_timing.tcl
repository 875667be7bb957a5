# How far WEN rises ahead of the word line, and the word-line pulse, in the write benches
# usage: tclsh scripts/write_timing.tcl [-prefix NAME] [ONE_WAVES ZERO_WAVES]
#   NAME: printed before every figure as NAME_, for a second write in one run
#   ONE_WAVES, ZERO_WAVES: time, v(vdd), v(wen) and v(wl0) among any other
#   columns, for the write of data 1 and of data 0 (default write_one.txt and
#   write_zero.txt in $SIGNOFF_DIR)
# Edges are taken at half the supply. The head start runs from WEN's first rise to
# WL0's first rise, and is negative where WEN rises later. The pulse runs from
# that rise to WL0's next fall. The plain names take the least of both writes.

source [file join [file dirname [info script]] vectors.tcl]

set prefix ""
if {[lindex $argv 0] eq "-prefix"} {
    set prefix [lindex $argv 1]
    if {![regexp {^[a-z]+$} $prefix]} { vectors::fail "bad prefix '$prefix'" }
    append prefix _
    set argv [lrange $argv 2 end]
    set argc [llength $argv]
}
if {$argc != 0 && $argc != 2} { vectors::fail "usage: write_timing.tcl \[-prefix NAME\] \[ONE_WAVES ZERO_WAVES\]" }
set one_path [vectors::wave_path [lindex $argv 0] write_one.txt]
set zero_path [vectors::wave_path [lindex $argv 1] write_zero.txt]

# First crossing of a column in one direction after a time, or ""
proc first_edge {rows column level direction after} {
    foreach crossing [vectors::crossings $rows $column $level] {
        lassign $crossing at edge
        if {$edge eq $direction && $at >= $after} { return $at }
    }
    return ""
}

# Head start and pulse of one write, ns
proc write_timing {path} {
    set rows [vectors::read_waves $path {v(vdd) v(wen) v(wl0)}]
    set half [expr {[lindex $rows end 1] / 2.0}]
    if {$half <= 0} { vectors::fail "$path: the supply is not positive" }
    set start [lindex $rows 0 0]

    set wen_rise [first_edge $rows 2 $half rise $start]
    if {$wen_rise eq ""} { vectors::fail "$path: WEN never rises" }
    set wl_rise [first_edge $rows 3 $half rise $start]
    if {$wl_rise eq ""} { vectors::fail "$path: WL0 never rises" }
    set wl_fall [first_edge $rows 3 $half fall $wl_rise]
    if {$wl_fall eq ""} { vectors::fail "$path: WL0 never falls" }
    return [list [expr {$wl_rise - $wen_rise}] [expr {$wl_fall - $wl_rise}]]
}

lassign [write_timing $one_path] lead_one pulse_one
lassign [write_timing $zero_path] lead_zero pulse_zero

puts [format "${prefix}wen_lead_one_ns = %.4f" $lead_one]
puts [format "${prefix}wen_lead_zero_ns = %.4f" $lead_zero]
puts [format "${prefix}wl_pulse_one_ns = %.4f" $pulse_one]
puts [format "${prefix}wl_pulse_zero_ns = %.4f" $pulse_zero]
puts [format "${prefix}wen_lead_ns = %.4f" [expr {min($lead_one, $lead_zero)}]]
puts [format "${prefix}wl_pulse_ns = %.4f" [expr {min($pulse_one, $pulse_zero)}]]
