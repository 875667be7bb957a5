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

exit [report]
