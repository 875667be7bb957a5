# Average supply power between the marks from and to of a cycle table
# usage: tclsh scripts/power.tcl VECTORS [WAVES]   (WAVES: time, i(vsupply))

source [file join [file dirname [info script]] vectors.tcl]

if {$argc < 1 || $argc > 2} { vectors::fail "usage: power.tcl VECTORS \[WAVES\]" }
set table [vectors::read [lindex $argv 0]]
set wave_path [vectors::wave_path [lindex $argv 1] supply.txt]
set supply [vectors::supply]
lassign [vectors::window $table [lindex $argv 0]] from to

# The source's branch current is negative while it delivers power
set rows [vectors::read_waves $wave_path [list i(vsupply)]]
set current [vectors::average $rows 1 $from $to]
puts [format "p_avg_uw = %.3f" [expr {-$current * $supply * 1e6}]]
