source [file join [file dirname [info script]] testing.tcl]

# Both bitlines precharged to 1.8 V. The driven one falls to 0 at 1.6 ns and
# dips to -driven_mv at 2.2 ns, the other dips to -other_mv by coupling at 2.2
# ns; both recover to 1.8 V from 3.2 ns
proc waves {path driven_side driven_mv other_mv} {
    set handle [open $path w]
    puts $handle "time v(xcolumn.bl) v(xcolumn.blb)"
    foreach {t driven other} [list 0.0 1.8 1.8 1.5 1.8 1.8 1.6 0.0 1.8 \
            2.0 0.0 1.8 2.2 [expr {-$driven_mv / 1000.0}] [expr {-$other_mv / 1000.0}] \
            2.4 0.0 1.8 3.2 0.0 1.8 3.6 1.8 1.8 4.0 1.8 1.8] {
        if {$driven_side eq "bl"} { set bl $driven; set blb $other } else { set bl $other; set blb $driven }
        puts $handle [format "%.4e %.4e %.4e" [expr {$t * 1e-9}] $bl $blb]
    }
    close $handle
}

proc dip_of {output name} {
    set value [figure $output $name]
    if {$value eq ""} { error "no $name in $output" }
    return $value
}

set folder [scratch]

test "both dips and the one nearer the low edge" {
    waves $folder/one.txt blb 150.0 30.0
    waves $folder/zero.txt bl 120.0 30.0
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/one.txt $folder/zero.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {abs([dip_of $output nbl_dip_blb_mv] - 150.0) < 0.5} "BLB dip in $output"
    expect {abs([dip_of $output nbl_dip_bl_mv] - 120.0) < 0.5} "BL dip in $output"
    expect {abs([dip_of $output nbl_dip_mv] - 120.0) < 0.5} "worst dip in $output"
}

test "the one nearer the low edge, other order" {
    waves $folder/one_low.txt blb 120.0 30.0
    waves $folder/zero_high.txt bl 150.0 30.0
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/one_low.txt $folder/zero_high.txt] code output
    expect {abs([dip_of $output nbl_dip_mv] - 120.0) < 0.5} "worst dip in $output"
}

test "the one nearer the high edge, either order" {
    waves $folder/one_deep.txt blb 240.0 30.0
    waves $folder/zero_shallow.txt bl 100.0 30.0
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/one_deep.txt $folder/zero_shallow.txt] code output
    expect {abs([dip_of $output nbl_dip_mv] - 240.0) < 0.5} "worst dip in $output"
    waves $folder/one_shallow.txt blb 100.0 30.0
    waves $folder/zero_deep.txt bl 240.0 30.0
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/one_shallow.txt $folder/zero_deep.txt] code output
    expect {abs([dip_of $output nbl_dip_mv] - 240.0) < 0.5} "worst dip in $output"
}

test "a dip outside the window is the worse one" {
    waves $folder/one_over.txt blb 270.0 30.0
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/one_over.txt $folder/zero.txt] code output
    expect {abs([dip_of $output nbl_dip_mv] - 270.0) < 0.5} "worst dip in $output"
}

test "a driven line that stays above ground gives no dip" {
    waves $folder/zero_none.txt bl -5.0 30.0
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/one.txt $folder/zero_none.txt] code output
    expect {[figure $output nbl_dip_mv] eq ""} "nbl_dip_mv printed in $output"
    expect {[figure $output nbl_dip_bl_mv] eq ""} "nbl_dip_bl_mv printed in $output"
}

test "swapped files read the undriven lines" {
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/zero.txt $folder/one.txt] code output
    expect {abs([dip_of $output nbl_dip_mv] - 30.0) < 0.5} "dip in $output"
}

test "a missing file fails" {
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/one.txt $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/one.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {\-1\.5000e\-01} $text {-1.5000e-O1}]
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/garbled.txt $folder/zero.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "a missing bitline column fails" {
    set handle [open $folder/one.txt r]; set text [read $handle]; close $handle
    write_file $folder/column.txt [regsub {v\(xcolumn.blb\)} $text {v(xcolumn.bx)}]
    lassign [run_script scripts/nbl_dip.tcl 80 250 $folder/column.txt $folder/zero.txt] code output
    expect {$code != 0} "exit 0 without BLB"
}

test "an empty window fails" {
    lassign [run_script scripts/nbl_dip.tcl 250 80 $folder/one.txt $folder/zero.txt] code output
    expect {$code != 0} "exit 0 with the bounds swapped"
}

file delete -force $folder
exit [report]
