source [file join [file dirname [info script]] testing.tcl]
source [file join $root scripts vectors.tcl]

# Problems with the writes of a cycle table: a write over a word that is not
# known, or that leaves a bit as it was, and a column that is written only
# one way
proc write_problems {path} {
    set table [vectors::read $path]
    array set memory [dict get $table presets]
    set problems {}
    for {set bit 0} {$bit < 16} {incr bit} { set ways($bit) {} }
    foreach cycle [dict get $table cycles] {
        if {[dict get $cycle op] ne "W"} continue
        set addr [dict get $cycle addr]
        set data [dict get $cycle data]
        if {![info exists memory($addr)]} {
            lappend problems "word $addr written with no known start"
        } else {
            set kept [expr {~($memory($addr) ^ $data) & 0xffff}]
            if {$kept} { lappend problems [format "word %d keeps bits %04x" $addr $kept] }
            for {set bit 0} {$bit < 16} {incr bit} {
                if {($kept >> $bit) & 1} continue
                lappend ways($bit) [expr {($data >> $bit) & 1 ? "rise" : "fall"}]
            }
        }
        set memory($addr) $data
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        foreach way {rise fall} {
            if {$way ni $ways($bit)} { lappend problems "column $bit never sees a $way" }
        }
    }
    return $problems
}

test "every pattern write flips each bit of its word, both ways in every column" {
    set problems [write_problems [file join $root benches pattern.vec]]
    expect {[llength $problems] == 0} [join $problems "; "]
}

test "every wake write flips each bit of its word, both ways in every column" {
    set problems [write_problems [file join $root benches wake_held.vec]]
    expect {[llength $problems] == 0} [join $problems "; "]
}

test "every pattern write is read back" {
    set table [vectors::read [file join $root benches pattern.vec]]
    set written {}
    set read {}
    foreach cycle [dict get $table cycles] {
        set addr [dict get $cycle addr]
        switch -- [dict get $cycle op] {
            W { lappend written $addr }
            R { if {$addr in $written} { lappend read $addr } }
        }
    }
    expect {[llength [lsort -unique $read]] == 16} "read back: [lsort -integer -unique $read]"
}

test "every word is preset and read after the collapsed-rail wake-up" {
    set table [vectors::read [file join $root benches wake.vec]]
    set preset [dict keys [dict get $table presets]]
    set read {}
    set collapse [dict get $table marks collapse]
    foreach cycle [dict get $table cycles] {
        if {[dict get $cycle op] eq "R" && [dict get $cycle rise] > $collapse} { lappend read [dict get $cycle addr] }
    }
    expect {[llength [lsort -unique $preset]] == 16} "preset: [lsort -integer $preset]"
    expect {[llength [lsort -unique $read]] == 16} "read back: [lsort -integer -unique $read]"
}

test "a write with no preset and a kept bit are found" {
    set problems [write_problems [file join $root tests cases write_not_preset.vec]]
    expect {[lsearch -glob $problems "word 3 written with no known start"] >= 0} [join $problems "; "]
    expect {[lsearch -glob $problems "word 4 keeps bits 0001"] >= 0} [join $problems "; "]
    expect {[lsearch -glob $problems "column 0 never sees a rise"] >= 0} [join $problems "; "]
}

# Power bench traffic: alternating writes and reads over random contents
proc traffic_problems {path} {
    set table [vectors::read $path]
    set problems {}
    if {[llength [dict keys [dict get $table presets]]] != 16} { lappend problems "not every word is preset" }
    lassign [vectors::window $table $path] from to
    set ops {}
    set rows {}
    set words {}
    foreach cycle [dict get $table cycles] {
        set rise [dict get $cycle rise]
        if {$rise < $from || $rise >= $to} continue
        lappend ops [dict get $cycle op]
        lappend rows [dict get $cycle addr]
        if {[dict get $cycle op] eq "W"} { lappend words [dict get $cycle data] }
    }
    if {[llength $ops] < 32} { lappend problems "[llength $ops] accesses in the window" }
    for {set i 0} {$i < [llength $ops]} {incr i} {
        set want [expr {$i % 2 ? "R" : "W"}]
        if {[lindex $ops $i] ne $want} { lappend problems "access $i is [lindex $ops $i], not $want"; break }
    }
    if {[llength [lsort -unique $rows]] < 8} { lappend problems "only [llength [lsort -unique $rows]] rows" }
    if {[llength [lsort -unique $words]] < [llength $words]} { lappend problems "a written word repeats" }
    return $problems
}

test "the power bench alternates writes and reads over random rows, data and contents" {
    set problems [traffic_problems [file join $root benches power.vec]]
    expect {[llength $problems] == 0} [join $problems "; "]
}

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Table typed out by the traffic generator for a seed and pair count, as text
proc traffic {seed pairs path} {
    lassign [run_script scripts/gen_traffic.tcl $seed $pairs $path] code output
    expect {$code == 0} "gen_traffic.tcl failed: $output"
    return [text_of $path]
}

test "the power bench's table is what its generator types out" {
    set kept [text_of [file join $root benches power.vec]]
    expect {[regexp {^# Generated by scripts/gen_traffic.tcl (\d+) (\d+);} $kept -> seed pairs]} \
        "benches/power.vec does not name its generator's seed and pair count"
    set made [traffic $seed $pairs [scratch]/power.vec]
    expect {$made eq $kept} "benches/power.vec differs from gen_traffic.tcl $seed $pairs"
}

test "another seed gives other traffic, and a bad pair count fails" {
    set folder [scratch]
    set other [traffic 2 16 $folder/other.vec]
    expect {$other ne [text_of [file join $root benches power.vec]]} "seeds 1 and 2 gave the same table"
    expect {[llength [traffic_problems $folder/other.vec]] == 0} [join [traffic_problems $folder/other.vec] "; "]
    foreach pairs {0 zero} {
        lassign [run_script scripts/gen_traffic.tcl 1 $pairs $folder/bad.vec] code output
        expect {$code != 0} "a pair count of $pairs was accepted"
    }
}

test "a table that reads twice in a row is found" {
    set problems [traffic_problems [file join $root tests cases traffic_two_reads.vec]]
    expect {[lsearch -glob $problems "access * is R, not W"] >= 0} [join $problems "; "]
}

exit [report]
