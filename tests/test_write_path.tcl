source [file join [file dirname [info script]] testing.tcl]

set vectors [file join $root tests cases write_path.vec]
set cases [file join $root tests cases write_path]
set env(SIGNOFF_VDD) 1.8

# The cases are piecewise linear at 1.8 V. Writes of rows 0 (data 8001, BLB
# driven in both columns) at 15 ns and 1 (data 0000, BL driven) at 25 ns.
# Footer gate through 0.35 V, plate down 90 mV, Q and QB crossing, dip, driven
# bitline at footer off, and the select at PCH_B falling (t + 4.05 ns):
#   write 1, column 0:  1.580 1.610 1.900 ns, 150 mV, 12 mV, SELB 25 mV
#   write 1, column 15: 1.585 1.610 1.850 ns, 120 mV, 20 mV, SELB 40 mV
#   write 2, column 0:  1.580 1.620 1.950 ns, 200 mV,  8 mV, SEL 10 mV
#   write 2, column 15: 1.580 1.615 1.900 ns, 180 mV,  5 mV, SEL 15 mV
# After PCH_B falls each driven bitline dips to -250 mV, which is no longer
# the write. BOOST_B passes 0.35 V at t + 1.45 ns. WEN rises to 0.3 V in the
# idle cycle, is high in the writes, and rises to 0.09 V and 0.054 V in the
# two reads.
set answers {
    nbl_dip_min_mv 120.0 nbl_dip_max_mv 200.0 bl_at_foot_off_mv 20.0 foot_lead_ps 25.0
    plate_trip_lead_ps 240.0 sel_at_precharge_mv 40.0 wen_read_pct 5.0
}

# A copy of the cases with each file's text passed through a string map
proc variant {folder {write_map {}} {wen_map {}}} {
    file mkdir $folder
    write_file $folder/write_waves.txt [string map $write_map [read_text $::cases/write_waves.txt]]
    write_file $folder/wen_waves.txt [string map $wen_map [read_text $::cases/wen_waves.txt]]
    return $folder
}

# A copy of the cases with one node of the write file held at 1.8 V
proc held {folder node} {
    set lines [split [string trimright [read_text $::cases/write_waves.txt] \n] \n]
    set column [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $node]
    if {$column < 0} { error "no $node in the cases" }
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend result [join [lreplace [regexp -all -inline {\S+} $line] $column $column 1.800000e+00] " "]
    }
    variant $folder
    write_file $folder/write_waves.txt "[join $result \n]\n"
    return $folder
}

proc expect_answers {output answers} {
    foreach {name value} $answers {
        set got [figure $output $name]
        if {$got eq "" || abs($got - $value) > 0.05} { error "$name is '$got', want $value in $output" }
    }
}

proc run_foot {args} {
    return [run_script scripts/write_path.tcl -foot xwrite_driver_foot {*}$args]
}

set folder [scratch]

test "a window of rows is cut with interpolated ends" {
    source [file join $::root scripts vectors.tcl]
    set rows {{0.0 0.0 1.0} {1.0 1.0 3.0} {2.0 2.0 5.0} {3.0 3.0 7.0}}
    set cut [vectors::slice $rows 0.5 2.25]
    expect {[llength $cut] == 4} "rows $cut"
    expect {[lindex $cut 0] eq {0.5 0.5 2.0}} "first row [lindex $cut 0]"
    expect {[lindex $cut 1 0] == 1.0 && [lindex $cut 2 0] == 2.0} "inner rows $cut"
    expect {abs([lindex $cut 3 1] - 2.25) < 1e-9 && abs([lindex $cut 3 2] - 5.5) < 1e-9} "last row [lindex $cut 3]"
    set whole [vectors::slice $rows 0.0 3.0]
    expect {[llength $whole] == 4 && [lindex $whole end] eq {3.0 3.0 7.0}} "whole run $whole"
}

test "known answers" {
    lassign [run_foot $vectors $cases] code output
    expect {$code == 0} "exit $code: $output"
    expect_answers $output $::answers
    expect {[llength [regexp -all -inline -line {^write of row} $output]] == 4} "four write lines in $output"
    expect {[llength [regexp -all -inline -line {^read of row} $output]] == 2} "two read lines in $output"
    expect {[regexp -line {column 0, data 1 on BLB: dip 150\.0 mV below ground, 12\.0 mV at footer off,\
        footer off 30\.0 ps before the plate's 5% fall, plate 290\.0 ps before the trip,\
        SEL 0\.0 mV and SELB 25\.0 mV} $output]} "first write line in $output"
}

test "columns in the other order give the same worst" {
    set map {xcolumn0. xcolumn15. xcolumn15. xcolumn0.}
    lassign [run_foot $vectors [variant $folder/swapped $map]] code output
    expect {$code == 0} "exit $code: $output"
    expect_answers $output $::answers
    expect {[regexp {column 0, data 1 on BLB: dip 120\.0} $output]} "column 0 now has the 120 mV dip: $output"
}

test "a footer that turns off after the plate falls gives a negative head start" {
    set map {xcolumn0.xwrite_driver_foot) xcolumn0.xwrite_driver_plate) xcolumn0.xwrite_driver_plate) xcolumn0.xwrite_driver_foot)}
    lassign [run_foot $vectors [variant $folder/late_foot $map]] code output
    expect {$code == 0} "exit $code: $output"
    set ahead [figure $output foot_lead_ps]
    expect {$ahead ne "" && $ahead < -200.0} "foot_lead_ps $ahead in $output"
    expect {[regexp {column 0, data 1 on BLB: .* footer off 216\.4 ps after the plate's 5% fall} $output]} "no late footer in $output"
}

# A copy of the cases with one node of the write file set to a value at
# some times (seconds as written in the file)
proc set_at {folder node times value} {
    set lines [split [string trimright [read_text $::cases/write_waves.txt] \n] \n]
    set column [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $node]
    if {$column < 0} { error "no $node in the cases" }
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] in $times} { set fields [lreplace $fields $column $column $value] }
        lappend result [join $fields " "]
    }
    variant $folder
    write_file $folder/write_waves.txt "[join $result \n]\n"
    return $folder
}

test "a sag of the plate that recovers before the kick is not the kick" {
    # column 15's plate sags to 1.6 V at 15.8 and 15.9 ns, 0.7 ns before its
    # footer turns off, and is back at 1.8 V by 16.3 ns
    set path [set_at $folder/sag v(xbogsel.xcore.xcolumn15.xwrite_driver_plate) {1.580000e-08 1.590000e-08} 1.600000e+00]
    lassign [run_foot $vectors $path] code output
    expect {$code == 0} "exit $code: $output"
    expect_answers $output $::answers
}

test "a plate that falls through half the supply before the footer turns off gives a negative head start" {
    # column 15's plate is down at 0.5 V from 15.8 to 15.9 ns
    set path [set_at $folder/early v(xbogsel.xcore.xcolumn15.xwrite_driver_plate) {1.580000e-08 1.590000e-08} 5.000000e-01]
    lassign [run_foot $vectors $path] code output
    expect {$code == 0} "exit $code: $output"
    set ahead [figure $output foot_lead_ps]
    expect {$ahead ne "" && $ahead < -500.0} "foot_lead_ps $ahead in $output"
}

test "WEN in the reads in the other order gives the same worst" {
    lassign [run_foot $vectors [variant $folder/wen {} {9.000000e-02 5.400000e-02 5.400000e-02 9.000000e-02}]] code output
    expect {$code == 0} "exit $code: $output"
    expect {abs([figure $output wen_read_pct] - 5.0) < 0.01} "wen_read_pct in $output"
    expect {[regexp {read of row 1 at 45\.0 ns: WEN at most 5\.00%} $output]} "second read has 5%: $output"
}

test "WEN is a share of the run's supply" {
    set ::env(SIGNOFF_VDD) 1.62
    lassign [run_script scripts/write_path.tcl $vectors $cases] code output
    set ::env(SIGNOFF_VDD) 1.8
    expect {$code == 0} "exit $code: $output"
    expect {abs([figure $output wen_read_pct] - 5.556) < 0.01} "wen_read_pct in $output"
}

test "the footer's gate can be a node outside the columns" {
    lassign [run_script scripts/write_path.tcl -foot xbogsel.xcore.BOOST_B $vectors $cases] code output
    expect {$code == 0} "exit $code: $output"
    expect_answers $output {foot_lead_ps 160.0 bl_at_foot_off_mv 24.74 nbl_dip_min_mv 120.0}
}

test "without -foot only the reads are judged" {
    file mkdir $folder/reads
    file copy -force $cases/wen_waves.txt $folder/reads/wen_waves.txt
    lassign [run_script scripts/write_path.tcl $vectors $folder/reads] code output
    expect {$code == 0} "exit $code: $output"
    expect {abs([figure $output wen_read_pct] - 5.0) < 0.01} "wen_read_pct in $output"
    expect {[figure $output nbl_dip_min_mv] eq ""} "write figures printed without -foot: $output"
}

test "the folder comes from SIGNOFF_DIR" {
    set ::env(SIGNOFF_DIR) $cases
    lassign [run_foot $vectors] code output
    unset ::env(SIGNOFF_DIR)
    expect {$code == 0} "exit $code: $output"
    expect_answers $output $::answers
}

test "a cell that does not flip leaves the head start with no number" {
    set map {xcolumn0.q0) xcolumn0.qb0) xcolumn0.qb0) xcolumn0.q0)}
    lassign [run_foot $vectors [variant $folder/no_flip $map]] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output plate_trip_lead_ps] eq "none"} "plate_trip_lead_ps in $output"
    expect {[regexp {column 0, data 1 on BLB: .* the cell does not flip,} $output]} "no line names the cell: $output"
    expect_answers $output {nbl_dip_min_mv 120.0 foot_lead_ps 25.0 sel_at_precharge_mv 40.0}
}

test "a footer that never turns off fails" {
    lassign [run_foot $vectors [held $folder/stuck v(xbogsel.xcore.xcolumn15.xwrite_driver_foot)]] code output
    expect {$code != 0 && [string match "*footer's gate does not fall*" $output]} "exit $code with the footer of column 15 held on: $output"
}

test "a footer node that is not saved fails" {
    lassign [run_script scripts/write_path.tcl -foot xwrite_driver_feet $vectors $cases] code output
    expect {$code != 0} "exit 0 with an unknown footer node: $output"
}

test "a missing plate fails" {
    lassign [run_foot $vectors [variant $folder/no_plate {xcolumn15.xwrite_driver_plate) xcolumn15.xwrite_driver_plat)}]] code output
    expect {$code != 0} "exit 0 without the plate of column 15: $output"
}

test "a missing PCH_B fails" {
    lassign [run_foot $vectors [variant $folder/no_pch {v(xbogsel.xcore.pch_b) v(xbogsel.xcore.pch_x)}]] code output
    expect {$code != 0} "exit 0 without PCH_B: $output"
}

test "a PCH_B held high fails" {
    lassign [run_foot $vectors [held $folder/pch_high v(xbogsel.xcore.pch_b)]] code output
    expect {$code != 0 && [string match "*PCH_B does not rise*" $output]} "exit $code with PCH_B held high: $output"
}

test "a garbled number fails" {
    set text [read_text $cases/write_waves.txt]
    set at [string first "1.800000e+00" $text 2000]
    variant $folder/garbled
    write_file $folder/garbled/write_waves.txt [string replace $text $at [expr {$at + 11}] 1.8000O0e+00]
    lassign [run_foot $vectors $folder/garbled] code output
    expect {$code != 0} "exit 0 on a garbled write file: $output"
}

test "a garbled WEN file fails" {
    lassign [run_foot $vectors [variant $folder/garbled_wen {} {5.400000e-02 5.4e-O2}]] code output
    expect {$code != 0} "exit 0 on a garbled WEN file: $output"
}

test "a missing WEN file fails" {
    variant $folder/no_wen
    file delete $folder/no_wen/wen_waves.txt
    lassign [run_foot $vectors $folder/no_wen] code output
    expect {$code != 0} "exit 0 without wen_waves.txt: $output"
}

test "a missing write file fails" {
    file mkdir $folder/no_write
    file copy -force $cases/wen_waves.txt $folder/no_write/wen_waves.txt
    lassign [run_foot $vectors $folder/no_write] code output
    expect {$code != 0} "exit 0 without write_waves.txt: $output"
}

test "a run that ends before the last read fails" {
    set lines [split [string trimright [read_text $cases/wen_waves.txt] \n] \n]
    variant $folder/short
    write_file $folder/short/wen_waves.txt "[join [lrange $lines 0 end-1] \n]\n"
    lassign [run_foot $vectors $folder/short] code output
    expect {$code != 0} "exit 0 on a run that stops at 46.2 ns: $output"
}

test "a table with no read fails" {
    write_file $folder/writes.vec "period 10\nstart 5\ncycle W 0 1 1 0 8001\ncycle W 0 1 1 1 0000\n"
    lassign [run_foot $folder/writes.vec $cases] code output
    expect {$code != 0} "exit 0 with no read: $output"
}

test "a table with no write fails under -foot" {
    write_file $folder/reads.vec "period 10\nstart 5\ncycle - 1 0 0 0 0000\ncycle - 0 0 0 0 0000\ncycle - 0 0 0 0 0000\ncycle R 0 1 0 0 0000\n"
    lassign [run_foot $folder/reads.vec $cases] code output
    expect {$code != 0} "exit 0 with no write: $output"
}

test "no supply given fails" {
    unset ::env(SIGNOFF_VDD)
    lassign [run_foot $vectors $cases] code output
    set ::env(SIGNOFF_VDD) 1.8
    expect {$code != 0} "exit 0 without SIGNOFF_VDD"
}

test "an unknown option fails" {
    lassign [run_script scripts/write_path.tcl -feet xwrite_driver_foot $vectors $cases] code output
    expect {$code != 0} "exit 0 with -feet: $output"
}

file delete -force $folder
exit [report]
