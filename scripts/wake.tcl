# Wake-up time: PD falling to Q holding the expected word, for every PD falling edge
# usage: tclsh scripts/wake.tcl WORDS [WAVES]
#   WORDS: the word each wake-up must read, in hex, one for each PD falling edge, comma
#   separated; "-" skips an edge (the power-on reset, for example). WORD@T (T in ns)
#   judges the read by T at the latest, where later reads of other words follow it.
#   WAVES: time, v(pd), v(q0)..v(q15), v(...vddp), v(clk) and v(ready)
# READY is judged as a user sees it, at CLK rising edges. It must be low at PD
# falling, low at every edge before the one that serves the first correct
# read, and high from the edge after that one until PD rises again.

source [file join [file dirname [info script]] vectors.tcl]

if {$argc < 1 || $argc > 2} { vectors::fail "usage: wake.tcl WORDS \[WAVES\]" }
set words {}
set limits {}
foreach word [split [lindex $argv 0] ,] {
    if {$word eq "-"} { lappend words -; lappend limits ""; continue }
    if {![regexp {^([0-9a-fA-F]{4})(@([0-9]+\.?[0-9]*))?$} $word -> hex -> limit]} {
        vectors::fail "bad word '$word'"
    }
    lappend words [expr {"0x$hex"}]
    lappend limits $limit
}
if {[lsearch -not -exact $words -] < 0} { vectors::fail "no wake-up to measure" }
set wave_path [vectors::wave_path [lindex $argv 1] wake_waves.txt]
set threshold [vectors::threshold]
set names [list v(pd)]
for {set bit 0} {$bit < 16} {incr bit} { lappend names v(q$bit) }
lappend names *vddp) v(clk) v(ready)
set rows [vectors::read_waves $wave_path $names]
set rail_column 18
set clock_column 19
set ready_column 20

proc crossings {column} {
    global rows threshold
    return [vectors::crossings $rows $column $threshold]
}

proc value_at {column time} {
    global rows
    return [vectors::value_at $rows $column $time]
}

proc ready_at {time} {
    global ready_column threshold
    return [expr {[value_at $ready_column $time] >= $threshold}]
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
set clock_edges {}
foreach crossing [crossings $clock_column] {
    if {[lindex $crossing 1] eq "rise"} { lappend clock_edges [lindex $crossing 0] }
}

set errors 0
set ready_errors 0
set worst ""
set lowest ""
foreach fall $falls word $words limit $limits {
    set asleep [expr {![ready_at $fall]}]
    if {$word eq "-"} {
        if {!$asleep} { incr ready_errors }
        continue
    }
    set stop $end
    foreach rise $rises { if {$rise > $fall} { set stop $rise; break } }
    set event_end $stop
    if {$limit ne ""} {
        if {$limit <= $fall} { vectors::fail "the read of the wake-up at [format %.3f $fall] ns is judged by $limit ns" }
        set stop [expr {min($stop, $limit)}]
    }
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

    # READY at the edges of this wake-up
    set serving ""
    set after {}
    foreach edge $clock_edges {
        if {$edge <= $fall || $edge >= $event_end} continue
        if {$edge < $valid} { set serving $edge } else { lappend after $edge }
    }
    set ready_good [expr {$asleep && $serving ne "" && [llength $after] > 0}]
    foreach edge $clock_edges {
        if {$edge <= $fall || $edge >= $event_end} continue
        if {$serving ne "" && $edge < $serving && [ready_at $edge]} { set ready_good 0 }
        if {$edge > $valid && ![ready_at $edge]} { set ready_good 0 }
    }
    if {!$ready_good} { incr ready_errors }

    set rail [value_at $rail_column $fall]
    puts [format "event at %.3f ns: wake %.3f ns, VDDP %.3f V%s%s" $fall [expr {$valid - $fall}] $rail \
        [expr {$good ? "" : ", wrong or not isolated"}] [expr {$ready_good ? "" : ", READY wrong"}]]
    if {$lowest eq "" || $rail < $lowest} { set lowest $rail }
    if {!$good} { incr errors; continue }
    set wake [expr {$valid - $fall}]
    if {$worst eq "" || $wake > $worst} { set worst $wake }
}
puts "wake_errors = $errors"
puts "ready_errors = $ready_errors"
puts [format "vddp_at_pd_v = %.4f" $lowest]
if {$errors == 0} { puts [format "t_wake_ns = %.4f" $worst] }
