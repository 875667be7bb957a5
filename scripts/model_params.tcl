# Parameters of the real-number model from the figures of its block decks

namespace eval model {}

proc model::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# "name = number" lines of a log as a dict. A line that names a figure but
# holds no number fails, as does a name that is not there.
proc model::figures {text names} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} continue
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            model::fail "figure $name is '$value', no number"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} { model::fail "figure $name is missing" }
    }
    return $result
}

# Time constant of a first-order rise from its 10 to 90% time
proc model::tau_rise {rise_10_90_ns} {
    if {$rise_10_90_ns <= 0} { model::fail "VDDP rise time $rise_10_90_ns ns is not positive" }
    return [expr {$rise_10_90_ns / log(9.0)}]
}

# Rail-good threshold at which a first-order rise from a level, with its time
# constant, trips the detector when the deck's did
proc model::detector_threshold {vdd start_v tau_ns trip_ns} {
    if {$start_v >= $vdd} { model::fail "VDDP starts at $start_v V, at or above the supply" }
    if {$trip_ns <= 0} { model::fail "the detector trips $trip_ns ns after the header turns on" }
    return [expr {$vdd - ($vdd - $start_v) * exp(-$trip_ns / $tau_ns)}]
}

# Time constant of a decay to ground over a span, from its two ends
proc model::tau_decay {start_v end_v span_ns} {
    if {$end_v <= 0 || $end_v >= $start_v} {
        model::fail "VDDP goes from $start_v to $end_v V, no decay"
    }
    return [expr {$span_ns / log($start_v / $end_v)}]
}

# Read current that gives the split over the time from WL to SAE, uA
proc model::cell_current {split_mv wl_to_sae_ns bitline_ff} {
    if {$wl_to_sae_ns <= 0} { model::fail "SAE is not after WL ($wl_to_sae_ns ns)" }
    if {$split_mv <= 0} { model::fail "no bitline split at SAE" }
    return [expr {$split_mv * $bitline_ff / $wl_to_sae_ns / 1000.0}]
}

# Relative error of the model against the transistors, %
proc model::error_pct {model spice} {
    if {$spice <= 0} { model::fail "the transistor access time $spice ns is not positive" }
    if {$model <= 0} { model::fail "the model access time $model ns is not positive" }
    return [expr {abs($model - $spice) / $spice * 100.0}]
}

# Model parameters, in the order of bogsel_model, from the figures of the
# chain, column, output, assist and wake blocks
proc model::derive {vdd bitline_ff chain column output assist wake} {
    set span_ns 990.0
    set tau_on [model::tau_rise [dict get $wake t_rise_10_90_ns]]
    set trip_ns [expr {[dict get $wake t_ok_ns] - [dict get $wake t_detect_ns]}]
    dict create \
        VDD $vdd \
        T_GCLK_NS [dict get $chain t_gclk_ns] \
        T_Q_NS [expr {max([dict get $output t_q_rise_ns], [dict get $output t_q_fall_ns])}] \
        VDDP_OK_V [model::detector_threshold $vdd [dict get $wake vddp_on_start_v] $tau_on $trip_ns] \
        TAU_ON_NS $tau_on \
        TAU_OFF_US [expr {[model::tau_decay [dict get $wake vddp_off_start_v] \
            [dict get $wake vddp_off_end_v] $span_ns] / 1000.0}] \
        T_DETECT_NS [dict get $wake t_detect_ns] \
        T_WL_NS [dict get $chain t_wl_ns] \
        T_SAE_NS [dict get $chain t_sae_ns] \
        T_Q_SA_NS [expr {max([dict get $column t_q_sa_rise_ns], [dict get $column t_q_sa_fall_ns])}] \
        I_CELL_UA [model::cell_current [dict get $column split_mv] [dict get $column wl_to_sae_ns] $bitline_ff] \
        C_BL_FF $bitline_ff \
        T_WL_WRITE_START_NS [dict get $chain t_wl_write_ns] \
        T_WL_WRITE_NS [dict get $chain wl_write_ns] \
        T_FLIP_NS [dict get $column t_flip_ns] \
        NBL_DIP_MV [dict get $assist nbl_dip_mv] \
        T_ACCESS_END_NS [expr {max([dict get $chain t_sae_off_ns], [dict get $chain t_write_end_ns])}]
}
