source [file join [file dirname [info script]] testing.tcl]

# The cases are piecewise linear at 1.62 V, edges at 0.81 V:
#   one.txt:      WEN 1.1, WL0 2.1 to 3.8 ns, head start 1.0, pulse 1.7
#   zero.txt:     WEN 1.3, WL0 2.1 to 3.1 ns, head start 0.8, pulse 1.0
#   late_wen.txt: WEN 2.3, WL0 1.6 to 3.8 ns, head start -0.7, pulse 2.2
set cases [file join $root tests cases write_timing]

proc near {output name value} {
    set got [figure $output $name]
    expect {$got ne "" && abs($got - $value) < 0.001} "$name is '$got', want $value"
}

test "head start and pulse of both writes" {
    lassign [run_script scripts/write_timing.tcl $cases/one.txt $cases/zero.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output wen_lead_one_ns 1.0
    near $output wen_lead_zero_ns 0.8
    near $output wl_pulse_one_ns 1.7
    near $output wl_pulse_zero_ns 1.0
    near $output wen_lead_ns 0.8
    near $output wl_pulse_ns 1.0
}

test "the least is taken with the files in the other order" {
    lassign [run_script scripts/write_timing.tcl $cases/zero.txt $cases/one.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output wen_lead_one_ns 0.8
    near $output wl_pulse_zero_ns 1.7
    near $output wen_lead_ns 0.8
    near $output wl_pulse_ns 1.0
}

test "least head start and least pulse from different writes, with a negative head start" {
    lassign [run_script scripts/write_timing.tcl $cases/one.txt $cases/late_wen.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output wen_lead_zero_ns -0.7
    near $output wen_lead_ns -0.7
    near $output wl_pulse_ns 1.7
    lassign [run_script scripts/write_timing.tcl $cases/late_wen.txt $cases/one.txt] code output
    near $output wen_lead_ns -0.7
    near $output wl_pulse_ns 1.7
}

test "a prefix goes before every figure" {
    lassign [run_script scripts/write_timing.tcl -prefix plain $cases/one.txt $cases/zero.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output plain_wen_lead_ns 0.8
    near $output plain_wl_pulse_ns 1.0
    expect {[figure $output wen_lead_ns] eq ""} "unprefixed figure in $output"
}

test "the run folder's files by default" {
    set folder [scratch]
    file copy -force $cases/one.txt $folder/write_one.txt
    file copy -force $cases/zero.txt $folder/write_zero.txt
    set ::env(SIGNOFF_DIR) $folder
    lassign [run_script scripts/write_timing.tcl] code output
    unset ::env(SIGNOFF_DIR)
    expect {$code == 0} "exit $code: $output"
    near $output wen_lead_ns 0.8
}

foreach {name arguments} [list \
    "a word line that never falls" [list $cases/one.txt $cases/no_fall.txt] \
    "a garbled file" [list $cases/garbled.txt $cases/one.txt] \
    "a file without WEN" [list $cases/one.txt $cases/no_wen.txt] \
    "a missing file" [list $cases/one.txt $cases/absent.txt] \
    "one file only" [list $cases/one.txt] \
    "a bad prefix" [list -prefix Plain2 $cases/one.txt $cases/zero.txt] \
    "no file and no run folder" {}] {
    test "$name fails" {
        lassign [run_script scripts/write_timing.tcl {*}$arguments] code output
        expect {$code != 0} "exit 0: $output"
        expect {[figure $output wen_lead_ns] eq ""} "figure printed: $output"
    }
}

exit [report]
