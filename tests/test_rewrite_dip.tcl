source [file join [file dirname [info script]] testing.tcl]

# One write of data at 1.8 V on a 10 ps grid, WL0 high from 1.70 to 3.20 ns.
# The driven line falls to ground at 1.6 ns, dips to -dip_mv at 1.80 ns and
# is back at ground at 2.0 ns; after WL0 falls it dips again to -after_mv at
# 3.4 ns. The other line dips to -400 mV at 2.2 ns and both lines reach
# -500 mV at 1.0 ns, before WL0 rises. Row 0 starts at start0 and ends at the
# data, the other rows hold the data; the rows in wrong end at the complement
# and those in bad_start start there. With falls 0, WL0 stays high.
proc waves {path data dip_mv start0 {wrong {}} {after_mv 0} {bad_start {}} {falls 1}} {
    set wl [expr {$falls ? {0 0 1.65 0 1.75 1.8 3.15 1.8 3.25 0} : {0 0 1.65 0 1.75 1.8}}]
    set driven [list 0 1.8 0.9 1.8 1.0 -0.5 1.1 1.8 1.5 1.8 1.6 0 1.8 [expr {-$dip_mv / 1000.0}] 2.0 0 \
        3.3 0 3.4 [expr {-$after_mv / 1000.0}] 3.5 0 3.6 1.8]
    set other {0 1.8 0.9 1.8 1.0 -0.5 1.1 1.8 2.1 1.8 2.2 -0.4 2.3 1.8}
    set handle [open $path w]
    set header "time v(vdd) v(wl0) v(xcolumn.bl) v(xcolumn.blb)"
    for {set row 0} {$row < 16} {incr row} { append header " v(xcolumn.q$row) v(xcolumn.qb$row)" }
    puts $handle $header
    for {set step 0} {$step <= 400} {incr step} {
        set t [expr {$step * 0.01}]
        set line [pwl $driven $t]
        set undriven [pwl $other $t]
        if {$data} { set bl $undriven; set blb $line } else { set bl $line; set blb $undriven }
        set text [format "%.4e 1.8 %.6e %.6e %.6e" [expr {$t * 1e-9}] [pwl $wl $t] $bl $blb]
        for {set row 0} {$row < 16} {incr row} {
            set q [expr {$data ? 1.8 : 0.0}]
            if {$row == 0 && $t < 2.0} { set q [expr {1.8 * $start0}] }
            if {$row in $bad_start && $t < 2.0} { set q [expr {1.8 - $q}] }
            if {$row in $wrong && $t > 3.0} { set q [expr {1.8 - $q}] }
            append text [format " %.6e %.6e" $q [expr {1.8 - $q}]]
        }
        puts $handle $text
    }
    close $handle
}

proc near {output name expected {tolerance 0.05}} {
    set value [figure $output $name]
    if {$value eq ""} { error "no $name in $output" }
    if {abs($value - $expected) > $tolerance} { error "$name = $value, not $expected" }
}

# Each figure of a name-value list near its value
proc all_near {output figures} {
    foreach {name expected} $figures { near $output $name $expected }
}

set folder [scratch]
proc run {args} {
    run_script scripts/rewrite_dip.tcl {*}[lmap name $args { file join $::folder $name }]
}

waves $folder/one_flip.txt 1 120 0
waves $folder/one_held.txt 1 260 1
waves $folder/zero_flip.txt 0 95 1
waves $folder/zero_held.txt 0 200 0

test "dip of each write on its driven line, while WL0 is high" {
    lassign [run one_flip.txt one_held.txt zero_flip.txt zero_held.txt] code output
    expect {$code == 0} "exit $code: $output"
    all_near $output {dip_one_flip_mv 120.0 dip_one_held_mv 260.0 dip_zero_flip_mv 95.0
        dip_zero_held_mv 200.0 dip_least_mv 95.0 dip_most_mv 260.0}
    near $output cells_wrong 0 0
}

test "least and most, the other order" {
    waves $folder/one_flip_b.txt 1 95 0
    waves $folder/zero_held_b.txt 0 260 0
    waves $folder/one_held_b.txt 1 200 1
    waves $folder/zero_flip_b.txt 0 120 1
    lassign [run one_flip_b.txt one_held_b.txt zero_flip_b.txt zero_held_b.txt] code output
    expect {$code == 0} "exit $code: $output"
    all_near $output {dip_least_mv 95.0 dip_most_mv 260.0 dip_one_flip_mv 95.0 dip_zero_held_mv 260.0}
}

test "a line that goes no lower than ground after WL0 rises gives 0" {
    waves $folder/zero_up.txt 0 -10 0
    lassign [run one_flip.txt one_held.txt zero_flip.txt zero_up.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output dip_zero_held_mv 0.0
    near $output dip_least_mv 0.0
}

test "cells that end at the complement are counted" {
    waves $folder/one_wrong.txt 1 120 0 {0 5}
    waves $folder/zero_wrong.txt 0 200 0 {15}
    lassign [run one_wrong.txt one_held.txt zero_flip.txt zero_wrong.txt] code output
    expect {$code == 0} "exit $code: $output"
    near $output cells_wrong 3 0
    expect {[string match "*write one_flip left row 5 wrong*" $output]} "row 5 not named in $output"
    expect {[string match "*write zero_held left row 15 wrong*" $output]} "row 15 not named in $output"
}

test "a missing file fails" {
    lassign [run one_flip.txt one_held.txt zero_flip.txt absent.txt] code output
    expect {$code != 0} "exit 0: $output"
}

test "a garbled line fails" {
    set lines [split [read_text $folder/one_flip.txt] "\n"]
    lset lines 100 "garbled"
    write_file $folder/garbled.txt [join $lines "\n"]
    lassign [run garbled.txt one_held.txt zero_flip.txt zero_held.txt] code output
    expect {$code != 0} "exit 0: $output"
}

test "a file without a column of row 15 fails" {
    write_file $folder/short.txt [regsub -all { \S+ \S+\n} [read_text $folder/one_flip.txt] "\n"]
    lassign [run short.txt one_held.txt zero_flip.txt zero_held.txt] code output
    expect {$code != 0} "exit 0: $output"
}

test "a word line that never rises fails" {
    set lines [split [string trimright [read_text $folder/one_flip.txt] "\n"] "\n"]
    set flat [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] { lappend flat [lreplace $line 2 2 0] }
    write_file $folder/no_rise.txt "[join $flat "\n"]\n"
    lassign [run no_rise.txt one_held.txt zero_flip.txt zero_held.txt] code output
    expect {$code != 0} "exit 0: $output"
}

test "a word line that never falls fails" {
    waves $folder/no_fall.txt 1 120 0 {} 0 {} 0
    lassign [run no_fall.txt one_held.txt zero_flip.txt zero_held.txt] code output
    expect {$code != 0} "exit 0: $output"
}

test "a dip after WL0 falls counts for the most only" {
    waves $folder/zero_flip_late.txt 0 60 1 {} 150
    waves $folder/one_held_late.txt 1 260 1 {} 300
    lassign [run one_flip.txt one_held_late.txt zero_flip_late.txt zero_held.txt] code output
    expect {$code == 0} "exit $code: $output"
    all_near $output {dip_zero_flip_mv 60.0 dip_zero_flip_after_rise_mv 150.0
        dip_one_held_after_rise_mv 300.0 dip_least_mv 60.0 dip_most_mv 300.0}
}

test "a file that ends too soon after WL0 falls fails" {
    set lines [split [string trimright [read_text $folder/one_flip.txt] "\n"] "\n"]
    write_file $folder/cut.txt "[join [lrange $lines 0 360] "\n"]\n"
    lassign [run cut.txt one_held.txt zero_flip.txt zero_held.txt] code output
    expect {$code != 0 && [string match "*ends less than 0.45 ns*" $output]} "a file ending 0.39 ns after WL0 falls: $output"
    write_file $folder/long_enough.txt "[join [lrange $lines 0 370] "\n"]\n"
    lassign [run long_enough.txt one_held.txt zero_flip.txt zero_held.txt] code output
    expect {$code == 0} "a file ending 0.49 ns after WL0 falls failed: $output"
}

test "a file whose cells do not start as its write names fails" {
    waves $folder/row5_flipped.txt 1 120 0 {} 0 {5}
    lassign [run row5_flipped.txt one_held.txt zero_flip.txt zero_held.txt] code output
    expect {$code != 0} "row 5 starting at the complement passed: $output"
    lassign [run one_held.txt one_held.txt zero_flip.txt zero_held.txt] code output
    expect {$code != 0} "a held write given as the flipping one passed: $output"
    lassign [run one_flip.txt one_flip.txt zero_flip.txt zero_held.txt] code output
    expect {$code != 0} "a flipping write given as the held one passed: $output"
}

test "three files are a usage error" {
    lassign [run one_flip.txt one_held.txt zero_flip.txt] code output
    expect {$code != 0} "exit 0: $output"
}

exit [report]
