source [file join [file dirname [info script]] testing.tcl]

set env(SIGNOFF_VDD) 1.8

# CLK rises at 5 ns and at 55 ns. After each edge the stages
# rise in turn at the delays given; BL falls 0.2 V/ns from the word line on,
# so at SAE the split is 0.2 V/ns times (SAE - WL). A stage given as "fall"
# falls instead of rising in the second cycle.
proc waves {path delays {options {}}} {
    set handle [open $path w]
    puts $handle "time v(clk) v(xbogsel.gclk) v(xbogsel.a_r3) v(xbogsel.xcore.wl15) v(xbogsel.xcore.sae) v(xbogsel.q_sa0) v(q0) v(xbogsel.xcore.xcolumn0.bl) v(xbogsel.xcore.xcolumn0.blb)"
    for {set step 0} {$step <= 1000} {incr step} {
        set t [expr {$step / 10.0}]
        set values {}
        # CLK high for 5 ns from each edge; every step lies on the 0.1 ns grid,
        # so each edge crosses half the supply 0.05 ns before its time
        set clk [expr {($t >= 4.999 && $t < 10.0) || ($t >= 54.999 && $t < 60.0) ? 1.8 : 0.0}]
        lappend values $clk
        set index 0
        foreach delay $delays {
            set cycle [expr {$t >= 50.0 ? 55.0 : 5.0}]
            set high [expr {$t >= $cycle + $delay - 0.001 && $t < $cycle + 4.0}]
            if {$cycle == 55.0 && [lsearch -exact $options $index] >= 0} { set high [expr {!$high}] }
            lappend values [expr {$high ? 1.8 : 0.0}]
            incr index
        }
        set cycle [expr {$t >= 50.0 ? 55.0 : 5.0}]
        set wl [expr {$cycle + [lindex $delays 2] - 0.05}]
        set bl [expr {$t > $wl && $t < $cycle + 4.0 ? 1.8 - 0.2 * ($t - $wl) : 1.8}]
        lappend values $bl 1.8
        set line [format %.4e [expr {$t * 1e-9}]]
        foreach value $values { append line [format " %.6e" $value] }
        puts $handle $line
    }
    close $handle
}

set folder [scratch]
set delays {0.2 0.5 0.9 1.4 2.0 2.6}

test "known stage delays and split after the second edge" {
    waves $folder/a.txt $delays
    lassign [run_script scripts/path.tcl 54 $folder/a.txt] code output
    expect {$code == 0} "exit $code: $output"
    foreach stage {gclk a_r wl sae q_sa q} want $delays {
        set got [figure $output path_${stage}_ns]
        expect {$got ne "" && abs($got - $want) < 0.01} "path_${stage}_ns $got, want $want"
    }
    set split [figure $output path_split_mv]
    expect {$split ne "" && abs($split - 100.0) < 1.0} "path_split_mv $split, want 100"
}

test "the first edge is taken when FROM is before it" {
    waves $folder/b.txt $delays
    lassign [run_script scripts/path.tcl 0 $folder/b.txt] code output
    expect {$code == 0} "exit $code: $output"
    set got [figure $output path_q_ns]
    expect {abs($got - 2.6) < 0.01} "path_q_ns $got"
}

test "a stage that falls instead of rising fails" {
    waves $folder/c.txt $delays {5}
    lassign [run_script scripts/path.tcl 54 $folder/c.txt] code output
    expect {$code != 0} "exit 0 with Q falling: $output"
}

test "no CLK edge after FROM fails" {
    waves $folder/d.txt $delays
    lassign [run_script scripts/path.tcl 90 $folder/d.txt] code output
    expect {$code != 0} "exit 0 without a CLK edge: $output"
}

test "FROM that is no number fails" {
    lassign [run_script scripts/path.tcl 5x4 $folder/a.txt] code output
    expect {$code != 0} "exit 0 with a garbled FROM"
}

test "a missing file fails" {
    lassign [run_script scripts/path.tcl 54 $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {1\.800000e\+00} $text {1.8e+0x}]
    lassign [run_script scripts/path.tcl 54 $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "a missing signal fails" {
    set handle [open $folder/a.txt r]; set lines [split [string trim [read $handle]] \n]; close $handle
    set cut {}
    foreach line $lines { lappend cut [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] " "] }
    write_file $folder/short.txt [join $cut \n]\n
    lassign [run_script scripts/path.tcl 54 $folder/short.txt] code output
    expect {$code != 0} "exit 0 without BLB"
}

file delete -force $folder
exit [report]
