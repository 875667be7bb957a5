source [file join [file dirname [info script]] testing.tcl]

set cases [file join $::root tests cases]

proc snm {right left} {
    return [run_script scripts/snm.tcl [file join $::cases $right] [file join $::cases $left]]
}

# Piecewise-linear half-cells at 1.8 V: the output is 1.8 V below A and 0 above
# B. For these curves the largest square sits in the corner of each eye, with
# a side of A of the curve on top or 1.8 - B of the curve on the left,
# whichever is smaller. The skewed pair sweeps far past the rails, so its
# open tails separate by more than either eye.

test "symmetric cell, both eyes 600 mV" {
    lassign [snm snm_symmetric_right.txt snm_symmetric_left.txt] code output
    expect {$code == 0} "exit $code: $output"
    set value [figure $output read_snm_mv]
    expect {abs($value - 600.0) < 1.0} "read_snm_mv $value, want 600"
}

test "skewed cell, eyes of 500 and 800 mV" {
    lassign [snm snm_skewed_right.txt snm_skewed_left.txt] code output
    expect {$code == 0} "exit $code: $output"
    set value [figure $output read_snm_mv]
    expect {abs($value - 500.0) < 1.0} "read_snm_mv $value, want 500"
}

test "skewed cell with the halves swapped, smaller eye on the other side" {
    lassign [snm snm_skewed_left.txt snm_skewed_right.txt] code output
    expect {$code == 0} "exit $code: $output"
    set value [figure $output read_snm_mv]
    expect {abs($value - 500.0) < 1.0} "read_snm_mv $value, want 500"
}

test "gain under one, a single crossing and no eye" {
    lassign [snm snm_monostable_right.txt snm_monostable_left.txt] code output
    expect {$code == 0} "exit $code: $output"
    set value [figure $output read_snm_mv]
    expect {$value == 0.0} "read_snm_mv $value, want 0"
}

# Simulated at tt and 1.8 V without mismatch. A brute-force search for the
# largest square in each eye gave 420.3 mV for both.
test "simulated cell with its tails past both rails" {
    lassign [snm snm_tt_right.txt snm_tt_left.txt] code output
    expect {$code == 0} "exit $code: $output"
    set value [figure $output read_snm_mv]
    expect {abs($value - 420.3) < 0.5} "read_snm_mv $value, want 420.3"
}

test "files found through SIGNOFF_DIR" {
    set folder [scratch]
    file copy -force [file join $cases snm_skewed_right.txt] [file join $folder snm_right.txt]
    file copy -force [file join $cases snm_skewed_left.txt] [file join $folder snm_left.txt]
    set ::env(SIGNOFF_DIR) $folder
    lassign [run_script scripts/snm.tcl] code output
    unset ::env(SIGNOFF_DIR)
    expect {$code == 0} "exit $code: $output"
    set value [figure $output read_snm_mv]
    expect {abs($value - 500.0) < 1.0} "read_snm_mv $value, want 500"
}

test "a sweep that stops short of a stable point fails" {
    lassign [snm snm_symmetric_right.txt snm_short_left.txt] code output
    expect {$code != 0} "exit 0: $output"
    expect {[figure $output read_snm_mv] eq ""} "printed a figure: $output"
}

test "a missing file fails" {
    lassign [snm snm_none_right.txt snm_symmetric_left.txt] code output
    expect {$code != 0} "exit 0: $output"
    expect {[figure $output read_snm_mv] eq ""} "printed a figure: $output"
}

test "a garbled file fails" {
    lassign [snm snm_garbled_right.txt snm_symmetric_left.txt] code output
    expect {$code != 0} "exit 0: $output"
    expect {[figure $output read_snm_mv] eq ""} "printed a figure: $output"
}

test "a sweep that does not rise fails" {
    lassign [snm snm_symmetric_right.txt snm_unsorted_right.txt] code output
    expect {$code != 0} "exit 0: $output"
    expect {[figure $output read_snm_mv] eq ""} "printed a figure: $output"
}

exit [report]
