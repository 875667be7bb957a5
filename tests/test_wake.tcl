source [file join [file dirname [info script]] testing.tcl]

set env(SIGNOFF_VDD) 1.8

# PD falls at each time in falls (rising 50 ns later); Q goes from 0 to the
# word at fall + delay and back to 0 when PD rises again. CLK rises at 5 ns
# and every 10 ns. READY rises 0.5 ns after the edge that starts the read
# (good), after PD falling (early), an edge after the good one (late), never
# (stuck), or is the complement of the good one (inverted). It falls 0.5 ns
# after the first edge that finds PD high. With a second word, Q changes to it
# 20 ns after the first, as a later read in the same wake-up would.
proc waves {path falls delays words {vddp 1.7} {ready good} {second ""}} {
    set handle [open $path w]
    set names "time v(pd)"
    for {set bit 0} {$bit < 16} {incr bit} { append names " v(q$bit)" }
    append names " v(xbogsel.vddp) v(clk) v(ready)"
    puts $handle $names
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step / 10.0}]
        set pd 1.8
        set word 0
        set awake 0
        foreach fall $falls delay $delays value $words {
            if {$t >= $fall && $t < $fall + 50.0} {
                set pd 0.0
                if {$t >= $fall + $delay} { set word $value }
                if {$second ne "" && $t >= $fall + $delay + 20.0} { set word $second }
            }
            set serving [expr {5.0 + 10.0 * floor(($fall + $delay - 5.0) / 10.0)}]
            set asleep_again [expr {5.0 + 10.0 * ceil(($fall + 50.0 - 5.0) / 10.0) + 0.5}]
            switch -- $ready {
                good - inverted { set rise [expr {$serving + 0.5}] }
                early { set rise [expr {$fall + 0.5}] }
                late { set rise [expr {$serving + 10.5}] }
                stuck { set rise 1e9 }
            }
            if {$t >= $rise && $t < $asleep_again} { set awake 1 }
        }
        if {$ready eq "inverted"} { set awake [expr {!$awake}] }
        set clock [expr {$t >= 5.0 && fmod($t - 5.0, 10.0) < 5.0 ? 1.8 : 0.0}]
        set line [format "%.4e %.4e" [expr {$t * 1e-9}] $pd]
        for {set bit 0} {$bit < 16} {incr bit} {
            append line [format " %.4e" [expr {(($word >> $bit) & 1) ? 1.8 : 0.0}]]
        }
        append line [format " %.4e %.4e %.4e" $vddp $clock [expr {$awake ? 1.8 : 0.0}]]
        puts $handle $line
    }
    close $handle
}

set folder [scratch]

test "worst wake-up, second event slower" {
    waves $folder/a.txt {20.0 100.0} {12.0 17.0} {0xa5a5 0x5a5a}
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/a.txt] code output
    expect {$code == 0} "exit $code: $output"
    set wake [figure $output t_wake_ns]
    expect {$wake ne "" && abs($wake - 17.0) < 0.1} "t_wake_ns $wake, want 17"
    expect {[figure $output wake_errors] == 0} "errors in $output"
    expect {abs([figure $output vddp_at_pd_v] - 1.7) < 0.01} "VDDP in $output"
    expect {[figure $output ready_errors] == 0} "READY errors in $output"
}

test "worst wake-up, first event slower" {
    waves $folder/b.txt {20.0 100.0} {19.0 8.0} {0xa5a5 0x5a5a}
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/b.txt] code output
    set wake [figure $output t_wake_ns]
    expect {$wake ne "" && abs($wake - 19.0) < 0.1} "t_wake_ns $wake, want 19"
}

test "a wrong word is an error and gives no wake-up time" {
    waves $folder/c.txt {20.0 100.0} {12.0 17.0} {0xa5a5 0x5a5b}
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/c.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output wake_errors] == 1} "errors in $output"
    expect {[figure $output t_wake_ns] eq ""} "t_wake_ns printed in $output"
}

test "Q not isolated at PD falling is an error" {
    waves $folder/d.txt {20.0 100.0} {0.0 17.0} {0xa5a5 0x5a5a}
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/d.txt] code output
    expect {[figure $output wake_errors] == 1} "errors in $output"
}

test "an inverted READY is an error at both wake-ups" {
    waves $folder/inverted.txt {20.0 100.0} {12.0 17.0} {0xa5a5 0x5a5a} 1.7 inverted
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/inverted.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output ready_errors] == 2} "READY errors in $output"
}

test "READY high at an edge before the serving one is an error" {
    waves $folder/early.txt {20.0 100.0} {12.0 17.0} {0xa5a5 0x5a5a} 1.7 early
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/early.txt] code output
    expect {[figure $output ready_errors] == 1} "READY errors in $output"
    expect {[figure $output wake_errors] == 0} "wake errors in $output"
}

test "READY still low at the edge after the serving one is an error" {
    waves $folder/late_ready.txt {20.0 100.0} {12.0 17.0} {0xa5a5 0x5a5a} 1.7 late
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/late_ready.txt] code output
    expect {[figure $output ready_errors] == 2} "READY errors in $output"
}

test "a READY stuck low is an error" {
    waves $folder/stuck_ready.txt {20.0 100.0} {12.0 17.0} {0xa5a5 0x5a5a} 1.7 stuck
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/stuck_ready.txt] code output
    expect {[figure $output ready_errors] == 2} "READY errors in $output"
}

test "a READY high at a skipped PD edge is an error" {
    waves $folder/skipped.txt {20.0 100.0} {30.0 17.0} {0x0000 0x5a5a} 1.7 inverted
    lassign [run_script scripts/wake.tcl -,5a5a $folder/skipped.txt] code output
    expect {[figure $output ready_errors] == 2} "READY errors in $output"
}

test "a read judged by a time ignores the later reads of its wake-up" {
    waves $folder/later.txt {20.0 100.0} {12.0 17.0} {0xa5a5 0x5a5a} 1.7 good 0x0f0f
    lassign [run_script scripts/wake.tcl a5a5@45,5a5a@125 $folder/later.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output wake_errors] == 0} "errors in $output"
    set wake [figure $output t_wake_ns]
    expect {$wake ne "" && abs($wake - 17.0) < 0.1} "t_wake_ns $wake, want 17"
    expect {[figure $output ready_errors] == 0} "READY errors in $output"
}

test "without its time the same read is an error" {
    lassign [run_script scripts/wake.tcl a5a5,5a5a@125 $folder/later.txt] code output
    expect {[figure $output wake_errors] == 1} "errors in $output"
}

test "a time before Q has the word is an error" {
    lassign [run_script scripts/wake.tcl a5a5@30,5a5a@125 $folder/later.txt] code output
    expect {[figure $output wake_errors] == 1} "errors in $output"
}

test "a garbled time or one before PD falls fails" {
    lassign [run_script scripts/wake.tcl a5a5@4x,5a5a $folder/later.txt] code output
    expect {$code != 0} "exit 0 with a garbled time"
    lassign [run_script scripts/wake.tcl a5a5@10,5a5a $folder/later.txt] code output
    expect {$code != 0} "exit 0 with a time before PD falls"
}

test "a missing READY column fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/no_ready.txt [regsub {v\(ready\)} $text {v(reddy)}]
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/no_ready.txt] code output
    expect {$code != 0} "exit 0 without READY"
}

test "a count of words unlike the PD edges fails" {
    lassign [run_script scripts/wake.tcl a5a5 $folder/a.txt] code output
    expect {$code != 0} "exit 0 with one word for two edges"
}

test "a skipped edge is not measured" {
    waves $folder/e.txt {20.0 100.0} {30.0 17.0} {0x0000 0x5a5a}
    lassign [run_script scripts/wake.tcl -,5a5a $folder/e.txt] code output
    set wake [figure $output t_wake_ns]
    expect {$wake ne "" && abs($wake - 17.0) < 0.1} "t_wake_ns $wake, want 17"
}

test "only skipped edges fails" {
    lassign [run_script scripts/wake.tcl -,- $folder/a.txt] code output
    expect {$code != 0} "exit 0 with nothing to measure"
}

test "a missing file fails" {
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {1\.7000e\+00} $text {1.7e+0y}]
    lassign [run_script scripts/wake.tcl a5a5,5a5a $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "a garbled word fails" {
    lassign [run_script scripts/wake.tcl a5a5,5z5a $folder/a.txt] code output
    expect {$code != 0} "exit 0 on a garbled word"
}

file delete -force $folder
exit [report]
