source [file join [file dirname [info script]] testing.tcl]

# Cell 0 goes from Q=0 to Q=1 at written_at; the cells in lost lose their
# data at 3 ns; the supply is 1.62 V
proc waves {path written_at lost {start_q 0.0}} {
    set handle [open $path w]
    set names "time v(vdd)"
    for {set cell 0} {$cell < 16} {incr cell} { append names " v(xcolumn.q$cell) v(xcolumn.qb$cell)" }
    puts $handle $names
    for {set step 0} {$step <= 45} {incr step} {
        set t [expr {$step / 10.0}]
        set line [format "%.4e 1.62" [expr {$t * 1e-9}]]
        set q [expr {$t >= $written_at ? 1.62 : $start_q}]
        append line [format " %.4e %.4e" $q [expr {1.62 - $q}]]
        for {set cell 1} {$cell < 16} {incr cell} {
            set q [expr {$cell in $lost && $t >= 3.0 ? 1.62 : 0.0}]
            append line [format " %.4e %.4e" $q [expr {1.62 - $q}]]
        }
        puts $handle $line
    }
    close $handle
}

set folder [scratch]

test "a clean write" {
    waves $folder/a.txt 2.0 {}
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/a.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output written] == 1} "written in $output"
    expect {[figure $output flipped] == 0} "flipped in $output"
    expect {abs([figure $output flip_ns] - 2.0) < 0.001} "flip time in $output"
    expect {abs([figure $output held_split_v] - 1.62) < 0.001} "held split in $output"
}

test "a write that never happens" {
    waves $folder/b.txt 9.0 {}
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/b.txt] code output
    expect {[figure $output written] == 0} "written in $output"
}

test "two disturbed cells count as two" {
    waves $folder/c.txt 2.0 {4 11}
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/c.txt] code output
    expect {[figure $output flipped] == 2} "flipped in $output"
    expect {abs([figure $output held_split_v] + 1.62) < 0.001} "held split in $output"
}

test "a selected cell that starts at Q=1 fails" {
    waves $folder/d.txt 2.0 {} 1.62
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/d.txt] code output
    expect {$code != 0} "exit 0 with the wrong start"
}

test "a start time after the run fails" {
    lassign [run_script scripts/write_cells.tcl 9.0 $folder/a.txt] code output
    expect {$code != 0} "exit 0 with no sample at the start time"
}

test "a missing file fails" {
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {1\.6200e\+00} $text {1.62e+0q}]
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "a missing cell column fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/column.txt [regsub {v\(xcolumn.qb9\)} $text {v(xcolumn.x9)}]
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/column.txt] code output
    expect {$code != 0} "exit 0 without a column"
}

file delete -force $folder
exit [report]
