# Word-line pulse of every write to a saved row, at half the supply
# usage: tclsh scripts/wl_pulse.tcl VECTORS [WAVES]
#   WAVES: time, then any of v(xbogsel.xcore.wl0)..v(xbogsel.xcore.wl15)
# Prints the pulse of each such write and wl_write_ns, the shortest.

source [file join [file dirname [info script]] vectors.tcl]

if {$argc < 1 || $argc > 2} { vectors::fail "usage: wl_pulse.tcl VECTORS \[WAVES\]" }
set table [vectors::read [lindex $argv 0]]
set period [dict get $table period]
set wave_path [vectors::wave_path [lindex $argv 1] wl_waves.txt]
set threshold [vectors::threshold]

# Saved word lines
set names {}
set lines {}
foreach name [lrange [vectors::wave_header $wave_path] 1 end] {
    if {[regexp {\.wl([0-9]+)\)$} $name -> row]} {
        lappend names $name
        lappend lines $row
    }
}
if {[llength $names] == 0} { vectors::fail "$wave_path holds no word line" }
set rows [vectors::read_waves $wave_path $names]

# The pulse that rises within the write's cycle
set shortest ""
foreach cycle [dict get $table cycles] {
    if {[dict get $cycle op] ne "W"} continue
    set row [dict get $cycle addr]
    set column [lsearch -exact $lines $row]
    if {$column < 0} continue
    incr column
    set rise [dict get $cycle rise]
    set start ""
    set width ""
    foreach crossing [vectors::crossings $rows $column $threshold] {
        lassign $crossing at direction
        if {$start eq ""} {
            if {$direction eq "rise" && $at >= $rise && $at < $rise + $period} { set start $at }
        } elseif {$direction eq "fall"} {
            set width [expr {$at - $start}]
            break
        }
    }
    if {$width eq ""} {
        vectors::fail "no word-line pulse of row $row in the write at [format %.3f $rise] ns"
    }
    puts [format "write of row %d at %.1f ns: word line high %.4f ns" $row $rise $width]
    if {$shortest eq "" || $width < $shortest} { set shortest $width }
}
if {$shortest eq ""} { vectors::fail "no write to a saved word line" }
puts [format "wl_write_ns = %.4f" $shortest]
