source [file join [file dirname [info script]] testing.tcl]

set vectors [file join $root tests cases power_marks.vec]
set env(SIGNOFF_VDD) 1.8

# The window of power_marks.vec runs from 30 to 90 ns. Inside it the supply
# delivers 50 uA for the first half and 150 uA for the second, sampled every
# 0.01 ns and every 1 ns, so only a time average gives 100 uA. Outside it
# delivers 500 uA.
proc waves {path {stop 110.0}} {
    set points {}
    for {set t 0} {$t <= 30} {incr t} { lappend points $t -5e-4 }
    lappend points 30 -0.5e-4
    for {set step 1} {$step < 3000} {incr step} { lappend points [expr {30.0 + $step * 0.01}] -0.5e-4 }
    lappend points 60 -0.5e-4 60 -1.5e-4
    for {set t 61} {$t <= 90} {incr t} { lappend points $t -1.5e-4 }
    lappend points 90 -5e-4
    for {set t 91} {$t <= 110} {incr t} { lappend points $t -5e-4 }
    set handle [open $path w]
    puts $handle "time i(vsupply)"
    foreach {t current} $points {
        if {$t > $stop} break
        puts $handle [format "%.6e %.6e" [expr {$t * 1e-9}] $current]
    }
    close $handle
}

set folder [scratch]
waves $folder/a.txt

test "average power over the marked window" {
    lassign [run_script scripts/power.tcl $vectors $folder/a.txt] code output
    expect {$code == 0} "exit $code: $output"
    set power [figure $output p_avg_uw]
    expect {$power ne "" && abs($power - 180.0) < 2.0} "p_avg_uw $power, want 180"
}

test "the supply scales the power" {
    set ::env(SIGNOFF_VDD) 1.62
    lassign [run_script scripts/power.tcl $vectors $folder/a.txt] code output
    set ::env(SIGNOFF_VDD) 1.8
    set power [figure $output p_avg_uw]
    expect {$power ne "" && abs($power - 162.0) < 2.0} "p_avg_uw $power, want 162"
}

test "a run that ends inside the window fails" {
    waves $folder/short.txt 80.0
    lassign [run_script scripts/power.tcl $vectors $folder/short.txt] code output
    expect {$code != 0} "exit 0 on a short run"
}

test "a missing mark fails" {
    lassign [run_script scripts/power.tcl [file join $root tests cases power_no_mark.vec] $folder/a.txt] code output
    expect {$code != 0} "exit 0 without the mark to"
}

test "a missing file fails" {
    lassign [run_script scripts/power.tcl $vectors $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {\-5\.000000e\-05} $text {-5.000000e-0S}]
    lassign [run_script scripts/power.tcl $vectors $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "a missing current column fails" {
    set handle [open $folder/a.txt r]; set text [read $handle]; close $handle
    write_file $folder/column.txt [regsub {i\(vsupply\)} $text {i(vother)}]
    lassign [run_script scripts/power.tcl $vectors $folder/column.txt] code output
    expect {$code != 0} "exit 0 without the current"
}

test "no supply given fails" {
    unset ::env(SIGNOFF_VDD)
    lassign [run_script scripts/power.tcl $vectors $folder/a.txt] code output
    set ::env(SIGNOFF_VDD) 1.8
    expect {$code != 0} "exit 0 without SIGNOFF_VDD"
}

file delete -force $folder
exit [report]
