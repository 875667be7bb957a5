# Compares Q at the end of every read cycle with a memory model of the cycle table
# usage: tclsh scripts/check_q.tcl VECTORS [WAVES]   (WAVES: time, v(clk), v(q0)..v(q15))
# Prints bit_errors, reads and, where some Q bit changes and no bit is wrong
# at its strobe, t_access_ns. A bit that misses the strobe leaves the access
# time unmeasured, so the access row fails with the error count.

source [file join [file dirname [info script]] vectors.tcl]

if {$argc < 1 || $argc > 2} { vectors::fail "usage: check_q.tcl VECTORS \[WAVES\]" }
set vector_path [lindex $argv 0]
set wave_path [vectors::wave_path [lindex $argv 1] q_waves.txt]
set threshold [vectors::threshold]
set table [vectors::read $vector_path]
set period [dict get $table period]

# Waveforms
set names [list v(clk)]
for {set bit 0} {$bit < 16} {incr bit} { lappend names v(q$bit) }
set times {}
foreach row [vectors::read_waves $wave_path $names] {
    lappend times [lindex $row 0]
    lappend clock [lindex $row 1]
    for {set bit 0} {$bit < 16} {incr bit} { lappend q($bit) [lindex $row [expr {$bit + 2}]] }
}

# Value of a sampled signal at a time, by linear interpolation
proc sample {values time} {
    global times
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        vectors::fail "no sample at [format %.3f $time] ns"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# First rising crossing after start, or last crossing either way before stop
proc crossing {values start stop direction} {
    global times threshold
    set found ""
    set previous ""
    for {set i 0} {$i < [llength $times]} {incr i} {
        set time [lindex $times $i]
        if {$time < $start} { set previous $i; continue }
        if {$time > $stop} break
        if {$previous ne ""} {
            set v0 [lindex $values $previous]
            set v1 [lindex $values $i]
            if {($v0 - $threshold) * ($v1 - $threshold) < 0 || ($v1 == $threshold && $v0 != $threshold)} {
                set t0 [lindex $times $previous]
                set at [expr {$t0 + ($threshold - $v0) * ($time - $t0) / ($v1 - $v0)}]
                if {$direction eq "rise" && $v1 > $v0} { return $at }
                if {$direction eq "last"} { set found $at }
            }
        }
        set previous $i
    }
    return $found
}

# Reads
set cycles [dict get $table cycles]
set errors 0
set reads 0
set access ""
foreach {index word} [vectors::expected $table] {
    set rise [dict get [lindex $cycles $index] rise]
    set strobe [expr {$rise + $period - 0.5}]
    set edge [crossing $clock [expr {$rise - 1.0}] [expr {$rise + $period / 2.0}] rise]
    if {$edge eq ""} { vectors::fail "no CLK edge found for cycle $index" }
    incr reads
    for {set bit 0} {$bit < 16} {incr bit} {
        set want [expr {($word >> $bit) & 1}]
        set got [expr {[sample $q($bit) $strobe] > $threshold}]
        if {$got != $want} { incr errors; continue }
        set before [expr {[sample $q($bit) $edge] > $threshold}]
        if {$before == $want} continue
        set settled [crossing $q($bit) $edge $strobe last]
        set delay [expr {$settled - $edge}]
        if {$access eq "" || $delay > $access} { set access $delay }
    }
}
if {$reads == 0} { vectors::fail "$vector_path has no read" }
puts "bit_errors = $errors"
puts "reads = $reads"
if {$access ne "" && $errors == 0} { puts [format "t_access_ns = %.4f" $access] }
