# Wake-up time: PD falling to Q holding the expected word, for every PD falling edge
# usage: tclsh scripts/wake.tcl WORDS [WAVES]
#   WORDS: the word each wake-up must read, in hex, one for each PD falling edge, comma
#   separated; "-" skips an edge (the power-on reset, for example)
#   WAVES: time, v(pd), v(q0)..v(q15) and v(...vddp)

source [file join [file dirname [info script]] vectors.tcl]

if {$argc < 1 || $argc > 2} { vectors::fail "usage: wake.tcl WORDS \[WAVES\]" }
set words {}
foreach word [split [lindex $argv 0] ,] {
    if {$word eq "-"} { lappend words -; continue }
    if {![regexp {^[0-9a-fA-F]{4}$} $word]} { vectors::fail "bad word '$word'" }
    lappend words [expr {"0x$word"}]
}
if {[lsearch -not -exact $words -] < 0} { vectors::fail "no wake-up to measure" }
set wave_path [vectors::wave_path [lindex $argv 1] wake_waves.txt]
set threshold [vectors::threshold]
set names [list v(pd)]
for {set bit 0} {$bit < 16} {incr bit} { lappend names v(q$bit) }
lappend names *vddp)
set rows [vectors::read_waves $wave_path $names]
set rail_column [expr {[llength $names]}]

# Crossings of one column through the threshold: list of {time direction}
proc crossings {column} {
    global rows threshold
    set result {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set v0 [lindex $previous $column]
        set v1 [lindex $row $column]
        if {($v0 < $threshold) != ($v1 < $threshold)} {
            set t0 [lindex $previous 0]
            set at [expr {$t0 + ($threshold - $v0) * ([lindex $row 0] - $t0) / ($v1 - $v0)}]
            lappend result [list $at [expr {$v1 > $v0 ? "rise" : "fall"}]]
        }
        set previous $row
    }
    return $result
}

proc value_at {column time} {
    global rows
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            if {$t1 == $t0} { return [lindex $row $column] }
            set v0 [lindex $previous $column]
            return [expr {$v0 + ([lindex $row $column] - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $row
    }
    vectors::fail "no sample at [format %.3f $time] ns"
}

# Wake-up events: from each PD fall to the next PD rise or the end
set falls {}
set rises {}
foreach crossing [crossings 1] {
    lassign $crossing at direction
    if {$direction eq "fall"} { lappend falls $at } else { lappend rises $at }
}
if {[llength $falls] != [llength $words]} {
    vectors::fail "[llength $falls] PD falling edges, but [llength $words] words given"
}
set end [lindex $rows end 0]
for {set bit 0} {$bit < 16} {incr bit} { set edges($bit) [crossings [expr {$bit + 2}]] }

set errors 0
set worst ""
set lowest ""
foreach fall $falls word $words {
    if {$word eq "-"} continue
    set stop $end
    foreach rise $rises { if {$rise > $fall} { set stop $rise; break } }
    set valid $fall
    set good 1
    for {set bit 0} {$bit < 16} {incr bit} {
        set want [expr {($word >> $bit) & 1}]
        set column [expr {$bit + 2}]
        if {[value_at $column $fall] >= $threshold} { set good 0 }
        if {([value_at $column [expr {$stop - 0.01}]] >= $threshold) != $want} { set good 0 }
        foreach edge $edges($bit) {
            set at [lindex $edge 0]
            if {$at > $fall && $at < $stop && $at > $valid} { set valid $at }
        }
    }
    set rail [value_at $rail_column $fall]
    puts [format "event at %.3f ns: wake %.3f ns, VDDP %.3f V%s" $fall [expr {$valid - $fall}] $rail \
        [expr {$good ? "" : ", wrong or not isolated"}]]
    if {$lowest eq "" || $rail < $lowest} { set lowest $rail }
    if {!$good} { incr errors; continue }
    set wake [expr {$valid - $fall}]
    if {$worst eq "" || $wake > $worst} { set worst $wake }
}
puts "wake_errors = $errors"
puts [format "vddp_at_pd_v = %.4f" $lowest]
if {$errors == 0} { puts [format "t_wake_ns = %.4f" $worst] }
