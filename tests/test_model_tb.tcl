source [file join [file dirname [info script]] testing.tcl]

# The model's read testbench in Icarus, with the tt defaults and with a cell
# current too small for the sense amplifier, which leaves Q unknown
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list $cells/primitives.v $cells/sky130_fd_sc_hd.v $::root/rtl/bogsel_ctrl.sv \
    $::root/model/bogsel_core_model.sv $::root/model/bogsel_model.sv $::root/benches/model/read_tb.sv]
set folder [scratch]

proc simulate {label params} {
    set image [file join $::folder $label.vvp]
    set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $::cells -s model_read_tb -o $image]
    foreach param $params { lappend command -Pmodel_read_tb.$param }
    exec {*}$command {*}$::sources 2>@1
    return [exec vvp -n $image +waves=[file join $::folder $label.txt] 2>@1]
}

test "no unknown Q or READY with the tt figures" {
    set output [simulate tt {}]
    expect {[figure $output unknown_samples] eq "0"} "unknown_samples in $output"
}

test "Q unknown when the split stays under the sense amplifier's offset" {
    set output [simulate weak_cell {I_CELL_UA=1}]
    set count [figure $output unknown_samples]
    expect {[string is integer -strict $count] && $count > 0} "unknown_samples in $output"
}

file delete -force $folder
exit [report]
