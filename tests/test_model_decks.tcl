source [file join [file dirname [info script]] testing.tcl]

set cases [file join $::root tests cases model_decks]
set folder [scratch]

# Runs Tcl lines after sourcing the model libraries; returns {exit output}
proc call {body} {
    set path [file join $::folder call.tcl]
    write_file $path "source [file join $::root scripts model_params.tcl]
source [file join $::root scripts model_decks.tcl]
$body
"
    if {[catch {exec tclsh $path 2>@1} output options]} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

proc result {body} {
    lassign [call $body] code output
    expect {$code == 0} "exit $code: $output"
    return $output
}

test "subcircuit names in either case" {
    set got [result "puts \[decks::subckts \[decks::read_text $cases/netlist.spice\]\]"]
    expect {$got eq "timing_chain column power_gate"} "got '$got'"
}

test "the column is taken out and the other cells kept" {
    set got [result "puts \[decks::without \[decks::read_text $cases/netlist.spice\] column\]"]
    expect {![string match -nocase "*subckt column*" $got] && ![string match "*r2 B C*" $got]} "column left: $got"
    expect {[string match "*subckt timing_chain*" $got] && [string match "*subckt power_gate*" $got]} "cells lost: $got"
}

test "taking out a cell that is not there fails" {
    lassign [call "decks::without \[decks::read_text $cases/netlist.spice\] bitcell"] code output
    expect {$code != 0 && [string match "*no bitcell*" $output]} "exit $code: $output"
}

test "bench includes are inlined, a run cell's netlist dropped, another kept" {
    set got [result "puts \[join \[decks::expand $cases/benches/top.sp $cases {column timing_chain}\] \\n\]"]
    expect {[string match "*vpart a 0 1*" $got]} "part not inlined: $got"
    expect {![string match "*extracted_cell*" $got]} "the column's netlist was kept: $got"
    expect {[string match "*.include $cases/spice/other_cell.spice*" $got]} "helper not included: $got"
    expect {[lindex [split $got \n] 0] eq "* Deck for the model deck tests"} "title moved: $got"
}

test "a missing include fails" {
    write_file $folder/broken.sp "* broken\n.include nowhere.spice\n"
    lassign [call "decks::expand $folder/broken.sp $cases {column}"] code output
    expect {$code != 0 && [string match "*no file*nowhere.spice*" $output]} "exit $code: $output"
}

test "parameters are replaced by whole name only" {
    set lines [list "* title" ".param t_gap=250p t_wl_edge=150p" ".param t_edge=100p"]
    set got [result "puts \[join \[decks::set_params [list $lines] {t_edge 1n t_gap 2n}\] \\n\]"]
    expect {[string match "*t_gap=2n t_wl_edge=150p*" $got]} "t_gap or t_wl_edge wrong: $got"
    expect {[string match "*.param t_edge=1n*" $got]} "t_edge not set: $got"
}

test "a parameter that the deck lacks fails" {
    lassign [call {decks::set_params {{.param t_gap=250p}} {t_hold 1n}}] code output
    expect {$code != 0 && [string match "*no .param t_hold*" $output]} "exit $code: $output"
}

test "kit cells that the run carries pass, in either case" {
    set lines [list "xa A 0 0 VDD VDD Y sky130_fd_sc_hd__inv_1" "xb C D 0 0 VDD VDD Q SKY130_FD_SC_HD__DFRTP_1"]
    set got [result "puts \[decks::require_kit_cells [list $lines] {column sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__inv_1}\]"]
    expect {$got eq "sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__inv_1"} "got '$got'"
}

test "a kit cell that the run does not carry fails and is named" {
    set lines [list "xa A 0 0 VDD VDD Y sky130_fd_sc_hd__inv_1" "xb A 0 0 VDD VDD Y sky130_fd_sc_hd__inv_2"]
    lassign [call "decks::require_kit_cells [list $lines] {sky130_fd_sc_hd__inv_1}"] code output
    expect {$code != 0 && [string match "*no sky130_fd_sc_hd__inv_2\n*" "$output\n"] && ![string match "*inv_1*" $output]} "exit $code: $output"
}

file delete -force $folder
exit [report]
