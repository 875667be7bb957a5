source [file join [file dirname [info script]] testing.tcl]

set vectors [file join $root tests cases wl_writes.vec]
set env(SIGNOFF_VDD) 1.8

# Word lines 0 and 5 with 0.1 ns edges. Row 0 is written at 15 ns and read
# at 45 ns (1 ns pulse), row 5 written at 25 ns; each pulse rises 2 ns after
# its CLK edge. A width of "" leaves that write's pulse out.
proc waves {path width0 width5} {
    set pulses0 [list 47.0 1.0]
    if {$width0 ne ""} { lappend pulses0 17.0 $width0 }
    set pulses5 {}
    if {$width5 ne ""} { lappend pulses5 27.0 $width5 }
    set handle [open $path w]
    puts $handle "time v(xbogsel.xcore.wl0) v(xbogsel.xcore.wl5)"
    for {set step 0} {$step <= 1100} {incr step} {
        set t [expr {$step / 20.0}]
        set line [format "%.4e" [expr {$t * 1e-9}]]
        foreach pulses [list $pulses0 $pulses5] {
            set level 0.0
            foreach {start width} $pulses {
                set up [expr {min(1.0, max(0.0, ($t - $start + 0.05) / 0.1))}]
                set down [expr {min(1.0, max(0.0, ($t - $start - $width + 0.05) / 0.1))}]
                set level [expr {max($level, 1.8 * ($up - $down))}]
            }
            append line [format " %.4e" $level]
        }
        puts $handle $line
    }
    close $handle
}

proc shortest {output} {
    set value [figure $output wl_write_ns]
    if {$value eq ""} { error "no wl_write_ns in $output" }
    return $value
}

set folder [scratch]

test "shortest write pulse, row 0 shorter" {
    waves $folder/a.txt 1.6 1.8
    lassign [run_script scripts/wl_pulse.tcl $vectors $folder/a.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {abs([shortest $output] - 1.6) < 0.01} "want 1.6 in $output"
}

test "shortest write pulse, row 5 shorter" {
    waves $folder/b.txt 1.8 1.6
    lassign [run_script scripts/wl_pulse.tcl $vectors $folder/b.txt] code output
    expect {abs([shortest $output] - 1.6) < 0.01} "want 1.6 in $output"
}

test "the read pulse does not count" {
    waves $folder/c.txt 2.0 2.2
    lassign [run_script scripts/wl_pulse.tcl $vectors $folder/c.txt] code output
    expect {abs([shortest $output] - 2.0) < 0.01} "want 2.0 in $output"
}

test "a write with no pulse fails" {
    waves $folder/d.txt 1.6 ""
    lassign [run_script scripts/wl_pulse.tcl $vectors $folder/d.txt] code output
    expect {$code != 0} "exit 0 with row 5 never selected"
}

test "no word line column fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    set text [regsub {v\(xbogsel.xcore.wl0\)} $text {v(xbogsel.xcore.wx0)}]
    write_file $folder/e.txt [regsub {v\(xbogsel.xcore.wl5\)} $text {v(xbogsel.xcore.wx5)}]
    lassign [run_script scripts/wl_pulse.tcl $vectors $folder/e.txt] code output
    expect {$code != 0} "exit 0 without word lines"
}

test "a missing file fails" {
    lassign [run_script scripts/wl_pulse.tcl $vectors $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {1\.8000e\+00} $text {1.8000e+0o}]
    lassign [run_script scripts/wl_pulse.tcl $vectors $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "no supply given fails" {
    unset ::env(SIGNOFF_VDD)
    lassign [run_script scripts/wl_pulse.tcl $vectors $folder/a.txt] code output
    set ::env(SIGNOFF_VDD) 1.8
    expect {$code != 0} "exit 0 without SIGNOFF_VDD"
}

file delete -force $folder
exit [report]
