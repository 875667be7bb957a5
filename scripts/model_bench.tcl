# Model bench at one corner: block decks, the model's parameters, its read against ngspice
# usage: tclsh scripts/model_bench.tcl   (run by signoff, once for each corner)

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] model_decks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} { model::fail "$name is not set" }
}
set root [file normalize [pwd]]
set run $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set cell_verilog [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# Full-swing capacitance of one extracted bitline, fF
set bitline_ff 27.6

# Cells of the run, with and without the column
set netlist_text [decks::read_text $env(SIGNOFF_NETLIST)]
set netlist_cells [decks::subckts $netlist_text]
decks::write_text [file join $run cells_without_column.spice] [decks::without $netlist_text column]

# Writes a bench deck into its own folder of the run, with the run's header
# and cells and the given .param values in place of the deck's own
proc assemble {name deck cells params} {
    global root run netlist_cells env
    set folder [file join $run $name]
    file mkdir $folder
    set lines [decks::expand $deck $root $netlist_cells]
    set body [decks::set_params [lrange $lines 1 end] $params]
    decks::require_kit_cells $body $netlist_cells
    set text "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $cells\n"
    append text [join $body \n]\n
    decks::write_text [file join $folder run.sp] $text
    decks::write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
    return $folder
}

proc block {name deck cells params figures} {
    set folder [assemble $name $deck $cells $params]
    return [model::figures [decks::simulate $folder] $figures]
}

set full $env(SIGNOFF_NETLIST)
set lumped [file join $run cells_without_column.spice]
set column_figures {c_pch_b_ff c_wen_ff c_boost_b_ff c_wl_ff c_sae_ff c_wph_ff t_flip_ns wl_to_sae_ns split_mv
    t_q_sa_rise_ns t_q_sa_fall_ns q_sa_rise_ns q_sa_fall_ns}

# Column loads at typical read timing
set loads [block column_loads benches/model/column.sp $full {} $column_figures]
set chain_params {}
foreach pin {wl pch_b sae wph wen boost_b} {
    set load [dict get $loads c_${pin}_ff]
    if {$load <= 0} { model::fail "the column's $pin pin draws no charge" }
    dict set chain_params c_$pin [format %.4ff $load]
}

# Controller, header, chain and decoder
set chain [block chain benches/model/chain.sp $lumped $chain_params {t_gclk_ns t_wl_ns t_sae_ns t_wl_off_ns
    t_sae_off_ns wl_rise_ns sae_rise_ns t_wl_write_ns wl_write_ns t_write_end_ns}]

# Column again, with the chain's read timing. A 10 to 90% time is 80% of a ramp.
set read_params [dict create \
    t_wl_edge [format %.4fn [expr {[dict get $chain wl_rise_ns] / 0.8}]] \
    t_sae_edge [format %.4fn [expr {[dict get $chain sae_rise_ns] / 0.8}]] \
    t_gap [format %.4fn [expr {[dict get $chain t_sae_ns] - [dict get $chain t_wl_ns]}]] \
    t_wl_hold [format %.4fn [expr {[dict get $chain t_wl_off_ns] - [dict get $chain t_sae_ns]}]] \
    t_sae_width [format %.4fn [expr {[dict get $chain t_sae_off_ns] - [dict get $chain t_sae_ns]}]]]
set column [block column benches/model/column.sp $full $read_params $column_figures]

# Output path, with the slower edge of Q_SA
set q_sa_edge [expr {max([dict get $column q_sa_rise_ns], [dict get $column q_sa_fall_ns]) / 0.8}]
set output [block output benches/model/output.sp $full [dict create t_q_sa_edge [format %.4fn $q_sa_edge]] \
    {t_q_rise_ns t_q_fall_ns}]

# Tran-NBL dip, the assist bench's own deck and measure
set folder [assemble assist benches/assist.sp $full {}]
decks::simulate $folder
if {[catch {exec tclsh scripts/nbl_dip.tcl 80 250 $folder/assist_one.txt $folder/assist_zero.txt} text]} {
    model::fail "nbl_dip.tcl: $text"
}
set assist [model::figures $text nbl_dip_mv]

# Header and detector on the core
set wake [block wake benches/model/wake.sp $full {} {vddp_off_start_v vddp_off_end_v t_ok_ns t_detect_ns
    vddp_on_start_v t_rise_10_90_ns}]

# Parameters of this corner
set params [model::derive $vdd $bitline_ff $chain $column $output $assist $wake]
set lines {}
dict for {key value} $params { lappend lines [format "%s = %.6g" $key $value] }
decks::write_text [file join $run model_params.txt] "[join $lines \n]\n"

# Model run in Icarus: the read of row 15 after row 0, then a wake-up
set model_folder [file join $run icarus]
file mkdir $model_folder
set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $cell_verilog -s model_read_tb \
    -o [file join $model_folder model_read.vvp]]
dict for {key value} $params { lappend command "-Pmodel_read_tb.$key=[format %.6g $value]" }
lappend command $cell_verilog/primitives.v $cell_verilog/sky130_fd_sc_hd.v rtl/bogsel_ctrl.sv \
    model/bogsel_core_model.sv model/bogsel_model.sv benches/model/read_tb.sv
if {[catch {exec {*}$command 2>@1} text]} { model::fail "iverilog: $text" }
set waves [file join $model_folder model_waves.txt]
if {[catch {exec sh -c "cd '$model_folder' && vvp -n model_read.vvp +waves=model_waves.txt +vdd=$vdd"} text]} {
    model::fail "vvp: $text"
}
decks::write_text [file join $model_folder vvp.log] $text
set unknown [dict get [model::figures $text unknown_samples] unknown_samples]
if {$unknown != 0} { model::fail "the model's Q or READY was unknown in $unknown samples" }
if {[catch {exec tclsh scripts/check_q.tcl benches/model/read.vec $waves} text]} { model::fail "check_q.tcl, model: $text" }
set model_read [model::figures $text {bit_errors t_access_ns}]
if {[dict get $model_read bit_errors] != 0} { model::fail "the model read [dict get $model_read bit_errors] bits wrong" }
if {[catch {exec tclsh scripts/wake.tcl -,00ff $waves} text]} { model::fail "wake.tcl, model: $text" }
set model_wake [model::figures $text {wake_errors ready_errors t_wake_ns}]
if {[dict get $model_wake wake_errors] != 0 || [dict get $model_wake ready_errors] != 0} {
    model::fail "the model's wake-up failed: $text"
}

# Short whole-macro read on the extracted column
set folder [assemble read benches/model/read.sp $full {}]
decks::simulate $folder
if {[catch {exec tclsh scripts/check_q.tcl benches/model/read.vec $folder/read_waves.txt} text]} {
    model::fail "check_q.tcl, transistors: $text"
}
set spice_read [model::figures $text {bit_errors}]
if {[dict get $spice_read bit_errors] != 0} { model::fail "the transistors read [dict get $spice_read bit_errors] bits wrong" }
set spice_read [model::figures $text {bit_errors t_access_ns}]

# Figures
set t_model [dict get $model_read t_access_ns]
set t_spice [dict get $spice_read t_access_ns]
puts [format "access_error_pct = %.3f" [model::error_pct $t_model $t_spice]]
puts [format "t_access_model_ns = %.4f" $t_model]
puts [format "t_access_spice_ns = %.4f" $t_spice]
puts [format "nbl_dip_mv = %.2f" [dict get $params NBL_DIP_MV]]
puts [format "t_wake_ns = %.4f" [dict get $model_wake t_wake_ns]]
