source [file join [file dirname [info script]] testing.tcl]

# A 100 us power-down. The supply delivers 20 uA until 90 us and 2 uA after,
# sampled every 0.01 us from 95 us and every 1 us before. VDDP falls at slope
# mV/us and ends at 1.47 V.
proc waves {path slope {stop 100.0}} {
    set points {}
    for {set t 0} {$t < 95} {incr t} { lappend points $t }
    for {set step 0} {$step <= 500} {incr step} { lappend points [expr {95.0 + $step * 0.01}] }
    set handle [open $path w]
    puts $handle "time i(vsupply) v(xbogsel.vddp)"
    foreach t $points {
        if {$t > $stop} break
        set current [expr {$t < 90.0 ? -20e-6 : -2e-6}]
        if {$t == 90} { puts $handle [format "%.6e %.6e %.6e" 90e-6 -20e-6 [expr {1.47 + $slope * 10.0 / 1000.0}]] }
        set vddp [expr {1.47 + $slope * (100.0 - $t) / 1000.0}]
        puts $handle [format "%.6e %.6e %.6e" [expr {$t * 1e-6}] $current $vddp]
    }
    close $handle
}

proc near {output name value tolerance} {
    set got [figure $output $name]
    expect {$got ne "" && abs($got - $value) < $tolerance} "$name is '$got', want $value"
}

set folder [scratch]

test "settled VDDP gives the current of the last 10 us" {
    waves $folder/settled.txt 0.5
    lassign [run_script scripts/leakage.tcl $folder/settled.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output i_pd_ua 2.0 0.05
    near $output vddp_slope_mv_per_us 0.5 0.01
    near $output vddp_settled_v 1.47 0.001
}

test "a rising VDDP has the same slope" {
    waves $folder/rising.txt -0.5
    lassign [run_script scripts/leakage.tcl $folder/rising.txt] code output
    near $output vddp_slope_mv_per_us 0.5 0.01
    near $output i_pd_ua 2.0 0.05
}

test "a moving VDDP gives no current" {
    waves $folder/moving.txt 2.5
    lassign [run_script scripts/leakage.tcl $folder/moving.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output vddp_slope_mv_per_us 2.5 0.01
    expect {[figure $output i_pd_ua] eq ""} "i_pd_ua printed in $output"
}

test "a run shorter than the window fails" {
    waves $folder/short.txt 0.5 5.0
    lassign [run_script scripts/leakage.tcl $folder/short.txt] code output
    expect {$code != 0} "exit 0 on a short run"
}

test "a missing file fails" {
    lassign [run_script scripts/leakage.tcl $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/settled.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {\-2\.000000e\-06} $text {-2.000000e-O6}]
    lassign [run_script scripts/leakage.tcl $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "a missing VDDP column fails" {
    set handle [open $folder/settled.txt r]; set text [read $handle]; close $handle
    write_file $folder/column.txt [regsub {v\(xbogsel.vddp\)} $text {v(xbogsel.vdd)}]
    lassign [run_script scripts/leakage.tcl $folder/column.txt] code output
    expect {$code != 0} "exit 0 without VDDP"
}

file delete -force $folder
exit [report]
