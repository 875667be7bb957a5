# Supply current in power-down, taken over the last 10 us once VDDP has settled
# usage: tclsh scripts/leakage.tcl [WAVES]   (WAVES: time, i(vsupply), v(xbogsel.vddp))

source [file join [file dirname [info script]] vectors.tcl]

if {$argc > 1} { vectors::fail "usage: leakage.tcl \[WAVES\]" }
set wave_path [vectors::wave_path [lindex $argv 0] supply.txt]
set rows [vectors::read_waves $wave_path [list i(vsupply) v(xbogsel.vddp)]]

# VDDP must move less than 1 mV/us over the window
set window_us 10.0
set slope_limit 1.0
set end [lindex $rows end 0]
set begin [expr {$end - $window_us * 1e3}]
set vddp_begin [vectors::value_at $rows 2 $begin]
set vddp_end [lindex $rows end 2]
set slope [expr {abs($vddp_end - $vddp_begin) * 1e3 / $window_us}]
puts [format "vddp_slope_mv_per_us = %.4f" $slope]
puts [format "vddp_settled_v = %.4f" $vddp_end]

# The source's branch current is negative while it delivers current
if {$slope < $slope_limit} {
    set current [vectors::average $rows 1 $begin $end]
    puts [format "i_pd_ua = %.4f" [expr {-$current * 1e6}]]
} else {
    puts "VDDP has not settled, so no leakage figure"
}
