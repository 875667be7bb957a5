# Tests of scripts/select_charge.tcl on piecewise-linear cases typed here
source [file join [file dirname [info script]] testing.tcl]

set vectors [file join $root tests cases select_charge.vec]
set env(SIGNOFF_VDD) 1.8

# Writes at 15 and 25 ns. PCH_B rises at t + 0.5 ns and falls through 0.9 V
# at t + 4.05 ns. Each current after PCH_B falls is a trapezoid that ramps
# up over 0.1 ns, holds 0.2 ns and ramps down over 0.1 ns: 0.3 ns times its
# height. During each write both columns draw 100 uA from t + 1 to t + 3 ns,
# which is no charge after the precharge returns.
#   write 1: i_bl_0 10 uA (3 fC), i_blb_15 5 uA (1.5 fC)
#   write 2: i_blb_0 a ramp to 5/3 uA (0.5 fC), i_bl_15 20 uA (6 fC)
proc trapezoid {start height} {
    return [list [expr {$start}] 0 [expr {$start + 0.1}] $height \
        [expr {$start + 0.3}] $height [expr {$start + 0.4}] 0]
}
proc write_current {t} {
    return [list [expr {$t + 1.0}] 0 [expr {$t + 1.1}] 100e-6 [expr {$t + 2.9}] 100e-6 [expr {$t + 3.0}] 0]
}
proc signals {} {
    set pch {0 0}
    foreach t {15 25} {
        lappend pch [expr {$t + 0.45}] 0 [expr {$t + 0.55}] 1.8 [expr {$t + 4.0}] 1.8 [expr {$t + 4.1}] 0
    }
    lappend pch 60 0
    return [dict create \
        v(xbogsel.xcore.pch_b) $pch \
        i_bl_0 [concat {0 0} [write_current 15] [trapezoid 19.05 10e-6] {60 0}] \
        i_blb_0 [concat {0 0} [write_current 25] [trapezoid 29.05 [expr {5e-6 / 3.0}]] {60 0}] \
        i_bl_15 [concat {0 0} [write_current 25] [trapezoid 29.05 20e-6] {60 0}] \
        i_blb_15 [concat {0 0} [write_current 15] [trapezoid 19.05 5e-6] {60 0}]]
}

# Value of a piecewise-linear list at t (ns)
proc pwl_at {points t} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        if {$t >= $t0 && $t <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# A wave file of the signals (names in order), times in seconds
proc wave_file {path signals {names {}}} {
    if {$names eq ""} { set names [dict keys $signals] }
    set times {}
    foreach name $names {
        foreach {t v} [dict get $signals $name] { lappend times $t }
    }
    set text "time [join $names { }]\n"
    foreach t [lsort -real -unique $times] {
        set line [format %.6e [expr {$t * 1e-9}]]
        foreach name $names { append line " " [format %.6e [pwl_at [dict get $signals $name] $t]] }
        append text $line\n
    }
    write_file $path $text
    return $path
}

set folder [scratch]

test "charges of a known case" {
    lassign [run_script scripts/select_charge.tcl $vectors [wave_file $folder/good.txt [signals]]] code output
    expect {$code == 0} "exit $code: $output"
    set worst [figure $output select_charge_fc]
    expect {$worst ne "" && abs($worst - 6.0) < 0.01} "select_charge_fc is '$worst', want 6.0"
    foreach {write column want} {15.0 0 3.000e+00 15.0 15 1.500e+00 25.0 0 5.000e-01 25.0 15 6.000e+00} {
        expect {[string first "at $write ns, column $column: $want fC" $output] >= 0} "no $want fC for column $column at $write ns in $output"
    }
}

test "the worst is kept in either order" {
    # the larger charge in the first write, in column 0
    set signals [signals]
    dict set signals i_bl_15 [concat {0 0} [write_current 25] [trapezoid 29.05 2e-6] {60 0}]
    lassign [run_script scripts/select_charge.tcl $vectors [wave_file $folder/first.txt $signals]] code output
    set worst [figure $output select_charge_fc]
    expect {$code == 0 && $worst ne "" && abs($worst - 3.0) < 0.01} "select_charge_fc is '$worst', want 3.0"
}

test "the current of the write itself is not counted, and the sign holds" {
    # the charge before PCH_B falls would give about 200 fC; a swapped sign
    # gives -6 fC
    set signals [signals]
    foreach name {i_bl_0 i_blb_0 i_bl_15 i_blb_15} {
        set negative {}
        foreach {t v} [dict get $signals $name] { lappend negative $t [expr {-$v}] }
        dict set signals $name $negative
    }
    lassign [run_script scripts/select_charge.tcl $vectors [wave_file $folder/negative.txt $signals]] code output
    set worst [figure $output select_charge_fc]
    expect {$code == 0 && $worst ne "" && abs($worst + 0.5) < 0.01} "select_charge_fc is '$worst', want -0.5 with every current negative"
}

test "columns in another order in the file" {
    set path [wave_file $folder/order.txt [signals] {i_blb_15 i_bl_15 v(xbogsel.xcore.pch_b) i_blb_0 i_bl_0}]
    lassign [run_script scripts/select_charge.tcl $vectors $path] code output
    set worst [figure $output select_charge_fc]
    expect {$code == 0 && $worst ne "" && abs($worst - 6.0) < 0.01} "select_charge_fc is '$worst', want 6.0"
}

test "a missing file fails" {
    lassign [run_script scripts/select_charge.tcl $vectors $folder/none.txt] code output
    expect {$code != 0} "exit 0 for a missing file: $output"
}

test "a garbled number fails" {
    set path [wave_file $folder/garbled.txt [signals]]
    set handle [open $path r]; set text [read $handle]; close $handle
    write_file $path [regsub {\n(\S+) } $text "\n\\1x "]
    lassign [run_script scripts/select_charge.tcl $vectors $path] code output
    expect {$code != 0} "exit 0 for a garbled number: $output"
}

test "a missing current fails" {
    set path [wave_file $folder/short.txt [signals] {v(xbogsel.xcore.pch_b) i_bl_0 i_bl_15 i_blb_15}]
    lassign [run_script scripts/select_charge.tcl $vectors $path] code output
    expect {$code != 0} "exit 0 without i_blb_0: $output"
}

test "a precharge that never returns fails" {
    set signals [signals]
    dict set signals v(xbogsel.xcore.pch_b) {0 0 15.45 0 15.55 1.8 60 1.8}
    lassign [run_script scripts/select_charge.tcl $vectors [wave_file $folder/stuck.txt $signals]] code output
    expect {$code != 0} "exit 0 with PCH_B never falling: $output"
}

file delete -force $folder
exit [report]
