source [file join [file dirname [info script]] testing.tcl]

set env(SIGNOFF_VDD) 1.8

# SAE rises at 2 ns and 12 ns. Column c splits by (first + c) mV at the first
# edge and (second + c) mV at the second, with BL below BLB in odd columns.
proc waves {path first second {columns 4}} {
    set handle [open $path w]
    set names "time v(xbogsel.sae)"
    for {set c 0} {$c < $columns} {incr c} { append names " v(xbogsel.xcolumn$c.bl) v(xbogsel.xcolumn$c.blb)" }
    puts $handle $names
    for {set step 0} {$step <= 200} {incr step} {
        set t [expr {$step / 10.0}]
        set sae [expr {($t >= 2.0 && $t < 5.0) || ($t >= 12.0 && $t < 15.0) ? 1.8 : 0.0}]
        set line [format "%.4e %.4e" [expr {$t * 1e-9}] $sae]
        for {set c 0} {$c < $columns} {incr c} {
            set mv [expr {$t < 10.0 ? $first + $c : $second + $c}]
            set phase [expr {fmod($t, 10.0)}]
            set drop [expr {$mv / 1000.0 * $phase / 1.95}]
            if {$c % 2} {
                append line [format " %.6e %.6e" [expr {1.8 - $drop}] 1.8]
            } else {
                append line [format " %.6e %.6e" 1.8 [expr {1.8 - $drop}]]
            }
        }
        puts $handle $line
    }
    close $handle
}

set folder [scratch]

test "smallest split, second edge smaller" {
    waves $folder/a.txt 150 120
    lassign [run_script scripts/split.tcl $folder/a.txt] code output
    expect {$code == 0} "exit $code: $output"
    set split [figure $output split_mv]
    expect {abs($split - 120.0) < 1.0} "split_mv $split, want 120"
    expect {[figure $output sense_events] == 2} "events in $output"
}

test "smallest split, first edge smaller" {
    waves $folder/b.txt 90 200
    lassign [run_script scripts/split.tcl $folder/b.txt] code output
    set split [figure $output split_mv]
    expect {abs($split - 90.0) < 1.0} "split_mv $split, want 90"
}

test "a missing file fails" {
    lassign [run_script scripts/split.tcl $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {1\.800000e\+00} $text {1.8e+0x}]
    lassign [run_script scripts/split.tcl $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "SAE that never rises fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    set lines [split [string trim $text] \n]
    set flat [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] { lappend flat [lreplace $line 1 1 0.0] }
    write_file $folder/flat.txt [join $flat \n]\n
    lassign [run_script scripts/split.tcl $folder/flat.txt] code output
    expect {$code != 0} "exit 0 without an SAE edge"
}

test "a BL without its BLB fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/lonely.txt [regsub {v\(xbogsel.xcolumn2.blb\)} $text {v(xbogsel.xcolumn2.other)}]
    lassign [run_script scripts/split.tcl $folder/lonely.txt] code output
    expect {$code != 0} "exit 0 with an unpaired BL"
}

file delete -force $folder
exit [report]
