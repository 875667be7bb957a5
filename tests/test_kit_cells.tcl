source [file join [file dirname [info script]] testing.tcl]

set cases [file join $root tests cases kit_cells]

test "every named cell listed passes, names in either case" {
    lassign [run_script scripts/kit_cells.tcl $cases/good.toml $cases/deck.sp] code output
    expect {$code == 0} "exit $code: $output"
    expect {[string match "kit_cells: 2 cells named*" $output]} "summary: $output"
}

test "a cell that the list lacks fails and names its file" {
    lassign [run_script scripts/kit_cells.tcl $cases/good.toml $cases/deck.sp $cases/other.sp] code output
    expect {$code != 0} "exit 0: $output"
    expect {[string match "*sky130_fd_sc_hd__nand2_1 (in *other.sp)*" $output]} "output: $output"
    expect {![string match "*inv_1 (in*" $output]} "a listed cell named: $output"
}

test "a cell listed without parasitics fails" {
    lassign [run_script scripts/kit_cells.tcl $cases/plain.toml $cases/deck.sp] code output
    expect {$code != 0 && [string match "*sky130_fd_sc_hd__dfrtp_1 is not parasitics*" $output]} "exit $code: $output"
}

test "a line it cannot read fails" {
    lassign [run_script scripts/kit_cells.tcl $cases/garbled.toml $cases/deck.sp] code output
    expect {$code != 0 && [string match "*garbled.toml:4: line not read*" $output]} "exit $code: $output"
}

test "a missing file fails" {
    lassign [run_script scripts/kit_cells.tcl $cases/good.toml $cases/nowhere.sp] code output
    expect {$code != 0 && [string match "*cannot read*nowhere.sp*" $output]} "exit $code: $output"
}

test "files that name no kit cell fail" {
    lassign [run_script scripts/kit_cells.tcl $cases/good.toml $cases/none.sp] code output
    expect {$code != 0 && [string match "*name no sky130_fd_sc_hd cell*" $output]} "exit $code: $output"
}

exit [report]
