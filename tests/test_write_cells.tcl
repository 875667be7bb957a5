source [file join [file dirname [info script]] testing.tcl]

# A write of data (1 or 0) at 1.62 V: cell 0 goes from the complement to the
# data, its nodes crossing at written_at, the other cells hold the complement, and the cells in
# lost take the data at 3 ns
proc waves {path data written_at lost {start_right 0} {level 0.81}} {
    set handle [open $path w]
    set names "time v(vdd)"
    for {set cell 0} {$cell < 16} {incr cell} { append names " v(xcolumn.q$cell) v(xcolumn.qb$cell)" }
    puts $handle $names
    set high [expr {$data ? 1.62 : 0.0}]
    set low [expr {1.62 - $high}]
    for {set step 0} {$step <= 45} {incr step} {
        set t [expr {$step / 10.0}]
        set line [format "%.4e 1.62" [expr {$t * 1e-9}]]
        set q [expr {$t >= $written_at || $start_right ? $high : $low}]
        # Q at written_at is level (data 1) or its complement (data 0), so
        # with the default level the nodes cross at written_at
        if {abs($t - $written_at) < 1e-6 && !$start_right} {
            set q [expr {$data ? $level : 1.62 - $level}]
        }
        append line [format " %.4e %.4e" $q [expr {1.62 - $q}]]
        for {set cell 1} {$cell < 16} {incr cell} {
            set q [expr {$cell in $lost && $t >= 3.0 ? $high : $low}]
            append line [format " %.4e %.4e" $q [expr {1.62 - $q}]]
        }
        puts $handle $line
    }
    close $handle
}

proc near {output name value} {
    set got [figure $output $name]
    expect {$got ne "" && abs($got - $value) < 0.001} "$name is '$got', want $value"
}

set folder [scratch]
waves $folder/one.txt 1 2.0 {}
waves $folder/zero.txt 0 2.0 {}

test "clean writes of both data" {
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/one.txt $folder/zero.txt] code output
    expect {$code == 0} "exit $code: $output"
    foreach name {written written_one written_zero} { near $output $name 1 }
    foreach name {flipped flipped_one flipped_zero} { near $output $name 0 }
    foreach name {flip_ns flip_one_ns flip_zero_ns} { near $output $name 2.0 }
    foreach name {held_split_v held_split_one_v held_split_zero_v} { near $output $name 1.62 }
}

test "a failed write of data 0 is not written" {
    waves $folder/zero_failed.txt 0 9.0 {}
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/one.txt $folder/zero_failed.txt] code output
    near $output written_one 1
    near $output written_zero 0
    near $output written 0
    expect {[figure $output flip_ns] eq ""} "flip_ns printed in $output"
}

test "a failed write of data 1 is not written" {
    waves $folder/one_failed.txt 1 9.0 {}
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/one_failed.txt $folder/zero.txt] code output
    near $output written_one 0
    near $output written_zero 1
    near $output written 0
}

test "flipped and flip time take the worse polarity, data 1 worse" {
    waves $folder/one_slow.txt 1 2.5 {4 11}
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/one_slow.txt $folder/zero.txt] code output
    near $output flipped_one 2
    near $output flipped 2
    near $output flip_ns 2.5
    near $output held_split_v -1.62
    near $output held_split_zero_v 1.62
}

test "flipped and flip time take the worse polarity, data 0 worse" {
    waves $folder/zero_slow.txt 0 2.5 {7}
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/one.txt $folder/zero_slow.txt] code output
    near $output flipped_zero 1
    near $output flipped_one 0
    near $output flipped 1
    near $output flip_ns 2.5
    near $output flip_one_ns 2.0
    near $output held_split_v -1.62
}

test "a selected cell that already holds the data fails" {
    waves $folder/zero_right.txt 0 2.0 {} 1
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/one.txt $folder/zero_right.txt] code output
    expect {$code != 0} "exit 0 with the wrong start"
}

test "swapped files fail" {
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/zero.txt $folder/one.txt] code output
    expect {$code != 0} "exit 0 with the polarities swapped"
}

test "a start time after the run fails" {
    lassign [run_script scripts/write_cells.tcl 9.0 $folder/one.txt $folder/zero.txt] code output
    expect {$code != 0} "exit 0 with no sample at the start time"
}

test "one file only fails" {
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/one.txt] code output
    expect {$code != 0} "exit 0 with one file"
}

test "a missing file fails" {
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/one.txt $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/zero.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {1\.6200e\+00} $text {1.62e+0q}]
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/one.txt $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "a missing cell column fails" {
    set handle [open $folder/one.txt r]; set text [read $handle]; close $handle
    write_file $folder/column.txt [regsub {v\(xcolumn.qb9\)} $text {v(xcolumn.x9)}]
    lassign [run_script scripts/write_cells.tcl 1.4 $folder/column.txt $folder/zero.txt] code output
    expect {$code != 0} "exit 0 without a column"
}

test "flip time between samples is interpolated" {
    # data 1: split -0.81 V at 2.0 ns and +1.62 V at 2.1 ns, crossing at 2.0333
    # data 0: split 0 at 2.0 ns
    waves $folder/one_partial.txt 1 2.0 {} 0 0.405
    lassign [run_script scripts/write_cells.tcl 1.0 $folder/one_partial.txt $folder/zero.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output flip_one_ns 2.0333
    near $output flip_zero_ns 2.0
    near $output flip_ns 2.0333
}

test "a prefix names every figure" {
    waves $folder/zero_failed.txt 0 9.0 {}
    lassign [run_script scripts/write_cells.tcl -prefix plain 1.4 $folder/one.txt $folder/zero_failed.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output plain_written_one 1
    near $output plain_written_zero 0
    near $output plain_written 0
    near $output plain_flip_one_ns 2.0
    expect {[figure $output written] eq ""} "unprefixed written in $output"
    expect {![regexp -line {^(written|flipped|flip|held)} $output]} "unprefixed figure in $output"
}

test "a bad prefix fails" {
    lassign [run_script scripts/write_cells.tcl -prefix Plain_1 1.4 $folder/one.txt $folder/zero.txt] code output
    expect {$code != 0} "exit 0 on a bad prefix"
    lassign [run_script scripts/write_cells.tcl -prefix] code output
    expect {$code != 0} "exit 0 on a prefix without a name"
}

file delete -force $folder
exit [report]
