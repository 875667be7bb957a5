source [file join [file dirname [info script]] testing.tcl]

set env(SIGNOFF_VDD) 1.8
set cases [file join $root tests cases]

# Cycles start at 20, 30 and 40 ns. In the first the chain draws 200 uA for
# its first half only, in the second 500 uA, in the third 10 uA. The header
# adds 10 uA of its own, the controller 100 uA throughout.
proc chain_current {t} {
    if {$t >= 20 && $t < 25} { return 2e-4 }
    if {$t >= 30 && $t < 40} { return 5e-4 }
    if {$t >= 40 && $t < 50} { return 1e-5 }
    return 0.0
}

proc waves {path {columns {supply gate chain ctrl}} {stop 60.0} {garble 0}} {
    set handle [open $path w]
    set names {}
    foreach column $columns {
        lappend names [expr {$column eq "supply" ? "i(vsupply)" : "i(vmeter_$column)"}]
    }
    puts $handle "time [join $names]"
    for {set step 0} {$step <= [expr {int($stop * 10)}]} {incr step} {
        set t [expr {$step / 10.0}]
        # one sample a step, and the edges of the chain current sampled on both sides
        foreach at [list $t [expr {$t + 0.0999}]] {
            if {$at > $stop} continue
            set chain [chain_current $at]
            set gate [expr {$chain + 1e-5}]
            set value(chain) $chain
            set value(gate) $gate
            set value(ctrl) 1e-4
            set value(supply) [expr {-($gate + 1e-4)}]
            set fields [list [format %.6e [expr {$at * 1e-9}]]]
            foreach column $columns { lappend fields [format %.6e $value($column)] }
            if {$garble && $step == 100} { lset fields 1 x }
            puts $handle [join $fields]
        }
    }
    close $handle
}

set folder [scratch]
waves $folder/a.txt

# E = I * V * T: 100 uA for 10 ns at 1.8 V is 1.8 pJ
test "energy of each kind of cycle for each ammeter" {
    lassign [run_script scripts/energy.tcl $cases/energy_cycles.vec $folder/a.txt] code output
    expect {$code == 0} "exit $code: $output"
    foreach {name want} {
        e_read_pj_chain 1.8 e_write_pj_chain 9.0 e_idle_pj_chain 0.18
        e_read_pj_ctrl 1.8 e_write_pj_ctrl 1.8 e_idle_pj_ctrl 1.8
        e_read_pj 3.78 e_write_pj 10.98 e_idle_pj 2.16
    } {
        set got [figure $output $name]
        expect {$got ne "" && abs($got - $want) < 0.02 * $want} "$name $got, want $want"
    }
}

test "the header's own energy is the gate's less what lies behind it" {
    lassign [run_script scripts/energy.tcl $cases/energy_cycles.vec $folder/a.txt] code output
    foreach kind {read write idle} {
        set got [figure $output e_${kind}_pj_header]
        expect {$got ne "" && abs($got - 0.18) < 0.01} "e_${kind}_pj_header $got, want 0.18"
    }
}

test "alternating power is the mean of a read and a write over one period" {
    lassign [run_script scripts/energy.tcl $cases/energy_cycles.vec $folder/a.txt] code output
    set got [figure $output p_alternating_uw]
    expect {$got ne "" && abs($got - 738.0) < 8.0} "p_alternating_uw $got, want 738"
}

test "each cycle is taken by its kind, not its place" {
    lassign [run_script scripts/energy.tcl $cases/energy_swapped.vec $folder/a.txt] code output
    expect {$code == 0} "exit $code: $output"
    set read [figure $output e_read_pj_chain]
    set write [figure $output e_write_pj_chain]
    expect {abs($read - 9.0) < 0.2 && abs($write - 1.8) < 0.05} "read $read, write $write"
}

test "a window without a write fails" {
    lassign [run_script scripts/energy.tcl $cases/energy_no_write.vec $folder/a.txt] code output
    expect {$code != 0} "exit 0 without a write"
}

test "a run that ends inside the window fails" {
    waves $folder/short.txt {supply gate chain ctrl} 45.0
    lassign [run_script scripts/energy.tcl $cases/energy_cycles.vec $folder/short.txt] code output
    expect {$code != 0} "exit 0 on a short run"
}

test "a file without the gate's ammeter fails" {
    waves $folder/no_gate.txt {supply chain ctrl}
    lassign [run_script scripts/energy.tcl $cases/energy_cycles.vec $folder/no_gate.txt] code output
    expect {$code != 0} "exit 0 without the gate"
}

test "a garbled sample fails" {
    waves $folder/garbled.txt {supply gate chain ctrl} 60.0 1
    lassign [run_script scripts/energy.tcl $cases/energy_cycles.vec $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled sample"
}

test "a missing mark fails" {
    lassign [run_script scripts/energy.tcl [file join $cases power_no_mark.vec] $folder/a.txt] code output
    expect {$code != 0} "exit 0 without the mark to"
}

test "a missing file fails" {
    lassign [run_script scripts/energy.tcl $cases/energy_cycles.vec $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

exit [report]
