# Smallest bitline split at sense enable, over every SAE rising edge and column
# usage: tclsh scripts/split.tcl [WAVES]   (WAVES: time, v(...sae), then BL and BLB of each column)

source [file join [file dirname [info script]] vectors.tcl]

if {$argc > 1} { vectors::fail "usage: split.tcl \[WAVES\]" }
if {$argc == 1} {
    set wave_path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set wave_path [file join $env(SIGNOFF_DIR) split_waves.txt]
} else {
    vectors::fail "no waveform file given and SIGNOFF_DIR is not set"
}
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    vectors::fail "SIGNOFF_VDD is not set"
}
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]

if {![file readable $wave_path]} { vectors::fail "no waveform file $wave_path" }
set handle [open $wave_path r]
set header [string tolower [regexp -all -inline {\S+} [gets $handle]]]
if {[lindex $header 0] ne "time"} { vectors::fail "$wave_path does not start with a time column" }
set enable [lsearch -regexp $header {sae\)$}]
if {$enable < 0} { vectors::fail "$wave_path has no SAE column" }
set pairs {}
foreach name $header {
    if {[regexp {^(.*)\.bl\)$} $name -> prefix]} {
        set partner [lsearch -exact $header "$prefix.blb)"]
        if {$partner < 0} { vectors::fail "$wave_path has $name without its BLB" }
        lappend pairs [lsearch -exact $header $name] $partner
    }
}
if {[llength $pairs] == 0} { vectors::fail "$wave_path has no bitline pair" }

set previous ""
set smallest ""
set events 0
set number 1
while {[gets $handle line] >= 0} {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    if {[llength $fields] != [llength $header]} { vectors::fail "$wave_path:$number: wrong field count" }
    foreach value $fields {
        if {![string is double -strict $value]} { vectors::fail "$wave_path:$number: '$value' is no number" }
    }
    if {$previous ne ""} {
        set v0 [lindex $previous $enable]
        set v1 [lindex $fields $enable]
        if {$v0 < $threshold && $v1 >= $threshold} {
            set share [expr {($threshold - $v0) / ($v1 - $v0)}]
            incr events
            foreach {bl blb} $pairs {
                set at {}
                foreach index [list $bl $blb] {
                    set a [lindex $previous $index]
                    lappend at [expr {$a + ([lindex $fields $index] - $a) * $share}]
                }
                set split [expr {abs([lindex $at 0] - [lindex $at 1]) * 1000.0}]
                if {$smallest eq "" || $split < $smallest} { set smallest $split }
            }
        }
    }
    set previous $fields
}
close $handle
if {$events == 0} { vectors::fail "SAE never rises in $wave_path" }
puts [format "split_mv = %.2f" $smallest]
puts "sense_events = $events"
