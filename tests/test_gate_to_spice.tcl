source [file join [file dirname [info script]] testing.tcl]

set cases [file join $root tests cases]
set cells [file join $cases ctrl_cells.spice]
set folder [scratch]

test "hand-made netlist gives the known subcircuit" {
    set out $folder/small.spice
    lassign [run_script scripts/gate_to_spice.tcl $cases/ctrl_small.v $cells $out] code output
    expect {$code == 0} "exit $code: $output"
    set expected [read_text $cases/ctrl_small.spice]
    set got [read_text $out]
    expect {$got eq $expected} "output differs from ctrl_small.spice:\n$got"
}

# Each input must stop the script with its own reason and leave no output
foreach {name reason} {
    ctrl_unknown_cell.v   {is not in}
    ctrl_garbled.v        {unexpected end of netlist}
    ctrl_open_pin.v       {pin B of g1}
    ctrl_bad_pin.v        {has no pin Z}
    ctrl_port_short.v     {shorted by an assign}
    ctrl_unknown_value.v  {unsupported constant}
    ctrl_undriven.v       {output Z is not connected}
    ctrl_missing.v        {cannot read}
} {
    test "fails on $name" {
        set out $folder/[file rootname $name].spice
        lassign [run_script scripts/gate_to_spice.tcl $cases/$name $cells $out] code output
        expect {$code != 0} "exit 0 on $name"
        expect {[string first $reason $output] >= 0} "wrong reason: $output"
        expect {![file exists $out]} "output written for $name"
    }
}

test "fails on a cell library without subcircuits" {
    set out $folder/nolib.spice
    lassign [run_script scripts/gate_to_spice.tcl $cases/ctrl_small.v $cases/ctrl_small.v $out] code output
    expect {$code != 0} "exit 0 without subcircuits"
    expect {![file exists $out]} "output written"
}

file delete -force $folder
exit [report]
