source [file join [file dirname [info script]] testing.tcl]

# One write at 1.8 V on a 10 ps grid. WL0 crosses 0.9 V at 1.70 ns rising and
# 3.20 ns falling. The cell's nodes cross at trip (ns, or "" for no trip). The
# driven line follows the pairs given in mV, the other stays at 1.8 V but for
# a dip to -other_mv at 2.2 ns.
proc waves {path data driven trip {other_mv 30.0}} {
    set wl {0 0 1.65 0 1.75 1.8 3.15 1.8 3.25 0}
    set driven_v {}
    foreach {at mv} $driven { lappend driven_v $at [expr {$mv / 1000.0}] }
    set other [list 0 1.8 2.1 1.8 2.2 [expr {-$other_mv / 1000.0}] 2.3 1.8]
    set from [expr {$data ? 0.0 : 1.8}]
    if {$trip eq ""} {
        set q [list 0 $from]
    } else {
        set q [list 0 $from [expr {$trip - 0.1}] $from [expr {$trip + 0.1}] [expr {1.8 - $from}]]
    }
    set handle [open $path w]
    puts $handle "time v(vdd) v(wl0) v(xcolumn.bl) v(xcolumn.blb) v(xcolumn.q0) v(xcolumn.qb0)"
    for {set step 0} {$step <= 400} {incr step} {
        set t [expr {$step * 0.01}]
        set line [pwl $driven_v $t]
        set undriven [pwl $other $t]
        if {$data} { set bl $undriven; set blb $line } else { set bl $line; set blb $undriven }
        set qv [pwl $q $t]
        puts $handle [format "%.4e 1.8 %.6e %.6e %.6e %.6e %.6e" [expr {$t * 1e-9}] \
            [pwl $wl $t] $bl $blb $qv [expr {1.8 - $qv}]]
    }
    close $handle
}

# Shape A: 20 mV before WL0 rises (not counted), 4 mV at 1.72 ns, -150 mV at
# 1.80 ns, -100 mV at the trip at 1.90 ns, -50 mV at 2.00 ns, +10 mV after the
# trip (not counted), and -120 mV after WL0 falls (not counted). Below -80 mV
# from 1.763636 to 1.94 ns: 176.4 ps.
set shape_a {0 1800 1.5 1800 1.6 0 1.65 20 1.70 0 1.72 4 1.80 -150 2.00 -50
    2.5 10 3.0 -20 3.2 -20 3.25 -120 3.3 0 3.6 1800}
set trip_a 1.9

# Shape B: never above ground after WL0 rises, -200 mV at 1.75 ns, -29 mV at
# the trip at 2.10 ns. Below -80 mV from 1.72 to 2.007143 ns: 287.1 ps.
set shape_b {0 1800 1.5 1800 1.6 0 1.70 0 1.75 -200 2.05 -60 2.15 2 3.0 0 3.6 1800}
set trip_b 2.1

proc run {one zero {low 80} {high 250}} {
    run_script scripts/nbl_dip.tcl $low $high $one $zero
}

proc near {output name expected {tolerance 0.5}} {
    set value [figure $output $name]
    if {$value eq ""} { error "no $name in $output" }
    if {abs($value - $expected) > $tolerance} { error "$name = $value, not $expected" }
}

set folder [scratch]
waves $folder/one_a.txt 1 $shape_a $trip_a
waves $folder/zero_b.txt 0 $shape_b $trip_b
waves $folder/one_b.txt 1 $shape_b $trip_b
waves $folder/zero_a.txt 0 $shape_a $trip_a

test "figures of each write and the worse of them" {
    lassign [run $folder/one_a.txt $folder/zero_b.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output nbl_dip_blb_mv 150.0
    near $output nbl_dip_bl_mv 200.0
    near $output nbl_dip_mv 200.0
    near $output nbl_trip_blb_mv 100.0
    near $output nbl_trip_bl_mv 29.0
    near $output nbl_trip_mv 29.0
    near $output nbl_rise_blb_mv 4.0 0.05
    near $output nbl_rise_bl_mv 0.0 0.05
    near $output nbl_rise_mv 4.0 0.05
    near $output nbl_below_blb_ps 176.4
    near $output nbl_below_bl_ps 287.1
    near $output nbl_below_ps 176.4
}

test "the worse write, other order" {
    lassign [run $folder/one_b.txt $folder/zero_a.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output nbl_dip_mv 200.0
    near $output nbl_trip_mv 29.0
    near $output nbl_trip_bl_mv 100.0
    near $output nbl_rise_mv 4.0 0.05
    near $output nbl_rise_blb_mv 0.0 0.05
    near $output nbl_below_ps 176.4
    near $output nbl_below_bl_ps 176.4
}

test "the dip nearer the low edge, either order" {
    waves $folder/one_120.txt 1 {0 1800 1.6 0 1.8 -120 2.0 0 3.6 1800} $trip_a
    waves $folder/zero_150.txt 0 {0 1800 1.6 0 1.8 -150 2.0 0 3.6 1800} $trip_a
    lassign [run $folder/one_120.txt $folder/zero_150.txt] code output
    near $output nbl_dip_mv 120.0
    waves $folder/one_150.txt 1 {0 1800 1.6 0 1.8 -150 2.0 0 3.6 1800} $trip_a
    waves $folder/zero_120.txt 0 {0 1800 1.6 0 1.8 -120 2.0 0 3.6 1800} $trip_a
    lassign [run $folder/one_150.txt $folder/zero_120.txt] code output
    near $output nbl_dip_mv 120.0
}

test "a line above ground at the trip gives a negative depth" {
    waves $folder/one_up.txt 1 {0 1800 1.6 0 1.8 -150 1.85 0 1.9 6 1.95 12 3.6 1800} $trip_a
    lassign [run $folder/one_up.txt $folder/zero_b.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output nbl_trip_blb_mv -6.0
    near $output nbl_trip_mv -6.0
    near $output nbl_rise_mv 6.0 0.05
}

test "a cell that never trips gives no trip figures" {
    waves $folder/zero_stuck.txt 0 $shape_b ""
    lassign [run $folder/one_a.txt $folder/zero_stuck.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output nbl_trip_mv] eq ""} "nbl_trip_mv printed in $output"
    expect {[figure $output nbl_rise_mv] eq ""} "nbl_rise_mv printed in $output"
    near $output nbl_trip_blb_mv 100.0
}

test "a driven line that stays above ground gives no dip" {
    waves $folder/zero_none.txt 0 {0 1800 1.6 0 1.8 5 3.6 1800} $trip_b
    lassign [run $folder/one_a.txt $folder/zero_none.txt] code output
    expect {[figure $output nbl_dip_mv] eq ""} "nbl_dip_mv printed in $output"
    expect {[figure $output nbl_dip_bl_mv] eq ""} "nbl_dip_bl_mv printed in $output"
    near $output nbl_below_bl_ps 0.0 0.05
}

test "swapped files fail on the starting data" {
    lassign [run $folder/zero_b.txt $folder/one_a.txt] code output
    expect {$code != 0} "exit 0 with the files swapped"
}

test "a missing file fails" {
    lassign [run $folder/one_a.txt $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/one_a.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {\-1\.500000e\-01} $text {-1.500000e-O1}]
    expect {$text ne [regsub {\-1\.500000e\-01} $text {x}]} "no -0.15 in the test wave"
    lassign [run $folder/garbled.txt $folder/zero_b.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "a missing word-line column fails" {
    set handle [open $folder/one_a.txt r]; set text [read $handle]; close $handle
    write_file $folder/column.txt [regsub {v\(wl0\)} $text {v(wl1)}]
    lassign [run $folder/column.txt $folder/zero_b.txt] code output
    expect {$code != 0} "exit 0 without WL0"
}

test "a word line that never falls fails" {
    set handle [open $folder/one_a.txt r]; set lines [split [string trim [read $handle]] \n]; close $handle
    write_file $folder/short.txt [join [lrange $lines 0 300] \n]\n
    lassign [run $folder/short.txt $folder/zero_b.txt] code output
    expect {$code != 0} "exit 0 without a WL0 fall"
}

test "an empty window fails" {
    lassign [run $folder/one_a.txt $folder/zero_b.txt 250 80] code output
    expect {$code != 0} "exit 0 with the bounds swapped"
}

file delete -force $folder
exit [report]
