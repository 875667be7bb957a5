source [file join [file dirname [info script]] testing.tcl]

set cases [file join $::root tests cases]

proc judge {args} {
    set logs {}
    foreach name $args { lappend logs [file join $::cases $name] }
    return [run_script scripts/logic.tcl {*}$logs]
}

test "clean run" {
    lassign [judge logic_pass.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output failures] eq "0"} "failures in $output"
    expect {[figure $output reset_unknowns] eq "0"} "reset_unknowns in $output"
}

test "failed checks and unknown outputs counted" {
    lassign [judge logic_fail.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output failures] eq "2"} "failures in $output"
    expect {[figure $output reset_unknowns] eq "3"} "reset_unknowns in $output"
}

test "runs summed in both orders" {
    foreach order {{logic_pass.txt logic_fail.txt} {logic_fail.txt logic_pass.txt}} {
        lassign [judge {*}$order] code output
        expect {$code == 0} "exit $code: $output"
        expect {[figure $output failures] eq "2"} "failures for $order in $output"
        expect {[figure $output reset_unknowns] eq "3"} "reset_unknowns for $order in $output"
    }
    lassign [judge logic_fail.txt logic_fail.txt] code output
    expect {[figure $output failures] eq "4"} "failures of two failing runs in $output"
}

foreach {name log} {
    "stalled bench" logic_stalled.txt
    "garbled figure" logic_garbled.txt
    "missing figure" logic_no_reset.txt
    "figure printed twice" logic_twice.txt
    "FAIL lines against the count" logic_miscount.txt
    "no check made" logic_no_checks.txt
    "missing log" logic_absent.txt
} {
    test $name {
        lassign [judge $log] code output
        expect {$code != 0} "passed: $output"
        expect {[figure $output failures] eq ""} "printed a figure: $output"
    }
    test "$name, after a good run" {
        lassign [judge logic_pass.txt $log] code output
        expect {$code != 0} "passed: $output"
        expect {[figure $output failures] eq ""} "printed a figure: $output"
    }
}

test "bench runs to its end in Icarus" {
    set folder [scratch]
    set env(SIGNOFF_DIR) $folder
    lassign [run_script scripts/logic.tcl] code output
    unset env(SIGNOFF_DIR)
    expect {$code == 0} "exit $code: $output"
    expect {[string is integer -strict [figure $output failures]]} "failures in $output"
    expect {[figure $output reset_unknowns] eq "0"} "reset_unknowns in $output"
    expect {[file exists $folder/logic_idle.log]} "no log of the idle reset"
}

test "missing simulator" {
    set folder [scratch]
    file delete $folder/bin
    file mkdir $folder/bin
    file link -symbolic $folder/bin/tclsh [info nameofexecutable]
    set path $env(PATH)
    set env(PATH) $folder/bin
    set env(SIGNOFF_DIR) $folder
    lassign [run_script scripts/logic.tcl] code output
    set env(PATH) $path
    unset env(SIGNOFF_DIR)
    expect {$code != 0} "passed without iverilog: $output"
    expect {[figure $output failures] eq ""} "printed a figure: $output"
}

exit [report]
