source [file join [file dirname [info script]] testing.tcl]

set folder [scratch]

# Runs Tcl lines after sourcing scripts/model_params.tcl; returns {exit output}
proc call {body} {
    set path [file join $::folder call.tcl]
    write_file $path "source [file join $::root scripts model_params.tcl]\n$body\n"
    if {[catch {exec tclsh $path 2>@1} output options]} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

proc value {body} {
    lassign [call "puts \[$body\]"] code output
    expect {$code == 0} "exit $code: $output"
    return $output
}

proc fails {body pattern} {
    lassign [call "puts \[$body\]"] code output
    expect {$code != 0} "no failure: $output"
    expect {[string match $pattern $output]} "unexpected message: $output"
}

test "figures are read from name = number lines" {
    set got [value {model::figures "note\nsplit_mv = 820.5\n  t_q_ns = 1e-1\n" {split_mv t_q_ns}}]
    expect {[dict get $got split_mv] == 820.5 && [dict get $got t_q_ns] == 0.1} "got $got"
}

test "a missing figure fails" {
    fails {model::figures "split_mv = 820\n" {split_mv t_q_ns}} "*t_q_ns is missing*"
}

test "a figure with no number fails" {
    fails {model::figures "split_mv = nan\n" {split_mv}} "*split_mv*no number*"
    fails {model::figures "split_mv = \$&split_mv\n" {split_mv}} "*no number*"
}

test "rise time constant of a known exponential" {
    # 10 to 90% of a first-order rise takes tau ln 9
    set got [value {model::tau_rise [expr {2.5 * log(9.0)}]}]
    expect {abs($got - 2.5) < 1e-9} "tau $got, want 2.5"
    fails {model::tau_rise 0} "*not positive*"
}

test "decay time constant of a known exponential" {
    set end [expr {1.8 * exp(-990.0 / 4000.0)}]
    set got [value "model::tau_decay 1.8 $end 990"]
    expect {abs($got - 4000.0) < 1e-6} "tau $got, want 4000"
    fails {model::tau_decay 1.0 1.2 990} "*no decay*"
    fails {model::tau_decay 1.0 0 990} "*no decay*"
}

test "detector threshold of a known rise" {
    # from 0.3 V towards 1.8 V with tau 2 ns, 1.5 ns after the header turns on
    set got [value {model::detector_threshold 1.8 0.3 2.0 1.5}]
    expect {abs($got - (1.8 - 1.5 * exp(-0.75))) < 1e-9} "threshold $got"
    fails {model::detector_threshold 1.8 1.9 2.0 1.5} "*at or above the supply*"
    fails {model::detector_threshold 1.8 0.3 2.0 -0.1} "*trips*"
}

test "cell current from a split, and its sign and units" {
    # 100 mV on 25 fF in 0.25 ns is 10 uA
    set got [value {model::cell_current 100 0.25 25}]
    expect {abs($got - 10.0) < 1e-9} "current $got uA, want 10"
    fails {model::cell_current 100 -0.25 25} "*not after WL*"
    fails {model::cell_current 0 0.25 25} "*no bitline split*"
}

test "access error, both signs and both orders" {
    expect {abs([value {model::error_pct 2.2 2.0}] - 10.0) < 1e-9} "model slow"
    expect {abs([value {model::error_pct 1.8 2.0}] - 10.0) < 1e-9} "model fast"
    expect {abs([value {model::error_pct 2.0 2.2}] - 100.0 * 0.2 / 2.2) < 1e-9} "swapped"
    fails {model::error_pct 2.0 0} "*transistor access*"
    fails {model::error_pct 0 2.0} "*model access*"
}

# Figures of a corner; a swap exchanges the two edges of each pair that derive picks the worst of
proc derived {swap} {
    set output [list t_q_rise_ns 0.09 t_q_fall_ns 0.13]
    set column [list t_q_sa_rise_ns 0.68 t_q_sa_fall_ns 0.58 split_mv 820 wl_to_sae_ns 0.24 t_flip_ns 0.1]
    set chain [list t_gclk_ns 0.36 t_wl_ns 0.79 t_sae_ns 1.03 t_sae_off_ns 1.93 t_write_end_ns 3.3 \
        t_wl_write_ns 1.35 wl_write_ns 1.95]
    if {$swap} {
        set output [list t_q_rise_ns 0.13 t_q_fall_ns 0.09]
        set column [list t_q_sa_rise_ns 0.58 t_q_sa_fall_ns 0.68 split_mv 820 wl_to_sae_ns 0.24 t_flip_ns 0.1]
        set chain [list t_gclk_ns 0.36 t_wl_ns 0.79 t_sae_ns 1.03 t_sae_off_ns 3.3 t_write_end_ns 1.93 \
            t_wl_write_ns 1.35 wl_write_ns 1.95]
    }
    set assist {nbl_dip_mv 172}
    set wake [list vddp_on_start_v 0.3 t_ok_ns 2.5 t_rise_10_90_ns [expr {2.0 * log(9.0)}] vddp_off_start_v 1.8 \
        vddp_off_end_v [expr {1.8 * exp(-0.99)}] t_detect_ns 0.8]
    return [value "model::derive 1.8 27.6 {$chain} {$column} {$output} {$assist} {$wake}"]
}

test "derive takes the slower edge in both orders" {
    foreach swap {0 1} {
        set params [derived $swap]
        expect {[dict get $params T_Q_NS] == 0.13} "T_Q_NS [dict get $params T_Q_NS] (swap $swap)"
        expect {[dict get $params T_Q_SA_NS] == 0.68} "T_Q_SA_NS [dict get $params T_Q_SA_NS] (swap $swap)"
        expect {[dict get $params T_ACCESS_END_NS] == 3.3} "T_ACCESS_END_NS (swap $swap)"
    }
}

test "derive gives the rail and cell figures in their units" {
    set params [derived 0]
    expect {abs([dict get $params TAU_ON_NS] - 2.0) < 1e-9} "TAU_ON_NS [dict get $params TAU_ON_NS]"
    expect {abs([dict get $params TAU_OFF_US] - 1.0) < 1e-9} "TAU_OFF_US [dict get $params TAU_OFF_US]"
    set want [expr {1.8 - 1.5 * exp(-(2.5 - 0.8) / 2.0)}]
    expect {abs([dict get $params VDDP_OK_V] - $want) < 1e-9} "VDDP_OK_V [dict get $params VDDP_OK_V]"
    expect {abs([dict get $params I_CELL_UA] - 820 * 27.6 / 0.24 / 1000) < 1e-9} "I_CELL_UA"
    expect {[dict get $params T_SAE_NS] == 1.03 && [dict get $params T_WL_NS] == 0.79} "chain times"
}

test "derive fails on a missing figure" {
    lassign [call {model::derive 1.8 27.6 {t_gclk_ns 0.36} {} {} {} {}}] code output
    expect {$code != 0} "no failure: $output"
}

file delete -force $folder
exit [report]
