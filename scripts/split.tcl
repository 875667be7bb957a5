# Smallest bitline split at sense enable, over every SAE rising edge and column
# usage: tclsh scripts/split.tcl [WAVES]   (WAVES: time, v(...sae), then BL and BLB of each column)

source [file join [file dirname [info script]] vectors.tcl]

if {$argc > 1} { vectors::fail "usage: split.tcl \[WAVES\]" }
set wave_path [vectors::wave_path [lindex $argv 0] split_waves.txt]
set threshold [vectors::threshold]

# SAE, then BL and BLB of every column
set header [vectors::wave_header $wave_path]
set names {*sae)}
foreach name $header {
    if {[regexp {^(.*)\.bl\)$} $name -> prefix]} {
        if {[lsearch -exact $header "$prefix.blb)"] < 0} { vectors::fail "$wave_path has $name without its BLB" }
        lappend names $name "$prefix.blb)"
    }
}
if {[llength $names] == 1} { vectors::fail "$wave_path has no bitline pair" }
set rows [vectors::read_waves $wave_path $names]
set previous ""
set smallest ""
set events 0
foreach row $rows {
    if {$previous ne ""} {
        set v0 [lindex $previous 1]
        set v1 [lindex $row 1]
        if {$v0 < $threshold && $v1 >= $threshold} {
            set share [expr {($threshold - $v0) / ($v1 - $v0)}]
            incr events
            for {set index 2} {$index < [llength $row]} {incr index 2} {
                set at {}
                foreach column [list $index [expr {$index + 1}]] {
                    set a [lindex $previous $column]
                    lappend at [expr {$a + ([lindex $row $column] - $a) * $share}]
                }
                set split [expr {abs([lindex $at 0] - [lindex $at 1]) * 1000.0}]
                if {$smallest eq "" || $split < $smallest} { set smallest $split }
            }
        }
    }
    set previous $row
}
if {$events == 0} { vectors::fail "SAE never rises in $wave_path" }
puts [format "split_mv = %.2f" $smallest]
puts "sense_events = $events"
