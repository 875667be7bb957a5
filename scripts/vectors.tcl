# Cycle tables shared by the stimulus generator and the checkers

namespace eval vectors {}

proc vectors::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Returns a dict: period, edge, rsource, start, end, sense (preset of the
# sense amplifiers' output latches, or ""), presets (address and
# data pairs), marks (name and the rising edge after it, ns), cycles (dicts
# of op pd ce we addr data rise pd_at inputs_at)
proc vectors::read {path} {
    if {![file readable $path]} { vectors::fail "no vector file $path" }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set settings [dict create period "" edge 0.1 rsource 500 start "" sense ""]
    set cycles {}
    set presets {}
    set marks {}
    set pending_marks {}
    set rise ""
    set held 0.0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        switch -- $key {
            period - edge - rsource - start {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                    vectors::fail "$path:$number: bad $key line"
                }
                dict set settings $key [lindex $words 1]
            }
            stop {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]
                        || [lindex $words 1] < 0} {
                    vectors::fail "$path:$number: bad stop line"
                }
                set held [expr {$held + [lindex $words 1]}]
            }
            mark {
                if {[llength $words] != 2 || ![regexp {^[a-z_]+$} [lindex $words 1]]} {
                    vectors::fail "$path:$number: a mark has one lower-case name"
                }
                lappend pending_marks [lindex $words 1]
            }
            sense {
                if {[llength $words] != 2 || ![regexp {^[0-9a-fA-F]{4}$} [lindex $words 1]]} {
                    vectors::fail "$path:$number: a sense line has four hex digits"
                }
                dict set settings sense [expr {"0x[lindex $words 1]"}]
            }
            preset {
                if {[llength $words] != 3 || ![regexp {^[0-9]+$} [lindex $words 1]]
                        || [lindex $words 1] > 15
                        || ![regexp {^[0-9a-fA-F]{4}$} [lindex $words 2]]} {
                    vectors::fail "$path:$number: a preset has an address and four hex digits"
                }
                lappend presets [lindex $words 1] [expr {"0x[lindex $words 2]"}]
            }
            cycle {
                if {[llength $words] ni {7 8}} {
                    vectors::fail "$path:$number: a cycle has op pd ce we addr data and an optional PD time"
                }
                lassign [lrange $words 1 end] op pd ce we addr data pd_at
                if {$op ni {W R -}} { vectors::fail "$path:$number: op must be W, R or -" }
                foreach bit [list $pd $ce $we] {
                    if {$bit ni {0 1}} { vectors::fail "$path:$number: pd, ce and we are 0 or 1" }
                }
                if {![regexp {^[0-9]+$} $addr] || $addr > 15} {
                    vectors::fail "$path:$number: address must be 0 to 15"
                }
                if {![regexp {^[0-9a-fA-F]{4}$} $data]} {
                    vectors::fail "$path:$number: data must be four hex digits"
                }
                if {$op eq "W" && !($ce && $we && !$pd)} {
                    vectors::fail "$path:$number: a write needs ce=1 we=1 pd=0"
                }
                if {$op eq "R" && !($ce && !$we && !$pd)} {
                    vectors::fail "$path:$number: a read needs ce=1 we=0 pd=0"
                }
                if {$pd_at ne "" && ![string is double -strict $pd_at]} {
                    vectors::fail "$path:$number: bad PD time"
                }
                set period [dict get $settings period]
                if {$period eq "" || $period <= 0} { vectors::fail "$path: period must come first" }
                if {$rise eq ""} {
                    set rise [dict get $settings start]
                    if {$rise eq ""} { set rise [expr {$period / 2.0}] }
                    set inputs_at 0.0
                } else {
                    set last [lindex $cycles end]
                    set inputs_at [expr {[dict get $last rise] + $period / 2.0 + $held}]
                    set rise [expr {[dict get $last rise] + $period + $held}]
                }
                set held 0.0
                foreach name $pending_marks { dict set marks $name $rise }
                set pending_marks {}
                lappend cycles [dict create op $op pd $pd ce $ce we $we addr $addr \
                    data [expr {"0x$data"}] rise $rise pd_at $pd_at inputs_at $inputs_at]
            }
            default { vectors::fail "$path:$number: unknown line '$key'" }
        }
    }
    if {[llength $cycles] == 0} { vectors::fail "$path: no cycles" }
    dict set settings cycles $cycles
    dict set settings presets $presets
    foreach name $pending_marks {
        dict set marks $name [expr {[dict get [lindex $cycles end] rise] \
            + [dict get $settings period] + $held}]
    }
    dict set settings marks $marks
    dict set settings end [expr {[dict get [lindex $cycles end] rise] \
        + [dict get $settings period] + $held}]
    return $settings
}

# Expected Q after each read, from a plain memory model
proc vectors::expected {table} {
    array set memory [dict get $table presets]
    set result {}
    set index 0
    foreach cycle [dict get $table cycles] {
        set addr [dict get $cycle addr]
        switch -- [dict get $cycle op] {
            W { set memory($addr) [dict get $cycle data] }
            R {
                if {![info exists memory($addr)]} {
                    vectors::fail "cycle $index reads word $addr, which no earlier cycle wrote"
                }
                lappend result $index $memory($addr)
            }
        }
        incr index
    }
    return $result
}

# Times of the marks from and to of a cycle table, ns
proc vectors::window {table path} {
    foreach name {from to} {
        if {![dict exists $table marks $name]} { vectors::fail "$path has no mark $name" }
    }
    return [list [dict get $table marks from] [dict get $table marks to]]
}

# Waveform files written by wrdata with wr_singlescale and wr_vecnames

# The file named on the command line, or the bench's own in its run folder
proc vectors::wave_path {argument default_name} {
    global env
    if {$argument ne ""} { return $argument }
    if {[info exists env(SIGNOFF_DIR)]} { return [file join $env(SIGNOFF_DIR) $default_name] }
    vectors::fail "no waveform file given and SIGNOFF_DIR is not set"
}

# Supply of the run, V
proc vectors::supply {} {
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        vectors::fail "SIGNOFF_VDD is not set"
    }
    return $env(SIGNOFF_VDD)
}

# Logic threshold, half the supply of the run
proc vectors::threshold {} {
    return [expr {[vectors::supply] / 2.0}]
}

proc vectors::wave_header {path} {
    if {![file readable $path]} { vectors::fail "no waveform file $path" }
    set handle [open $path r]
    set header [string tolower [regexp -all -inline {\S+} [gets $handle]]]
    close $handle
    if {[lindex $header 0] ne "time"} { vectors::fail "$path does not start with a time column" }
    return $header
}

# Rows of the named columns, time first and in ns. A name that starts with *
# matches the one column that ends with the rest of it.
proc vectors::read_waves {path names} {
    set header [vectors::wave_header $path]
    set columns {0}
    foreach name $names {
        if {[string index $name 0] eq "*"} {
            set index [lsearch -glob $header $name]
        } else {
            set index [lsearch -exact $header $name]
        }
        if {$index < 0} { vectors::fail "$path has no column $name" }
        lappend columns $index
    }
    set handle [open $path r]
    gets $handle
    set rows {}
    set number 1
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != [llength $header]} { vectors::fail "$path:$number: wrong field count" }
        set row {}
        foreach index $columns {
            set value [lindex $fields $index]
            if {![string is double -strict $value]} { vectors::fail "$path:$number: '$value' is no number" }
            lappend row $value
        }
        lset row 0 [expr {[lindex $row 0] * 1e9}]
        if {[llength $rows] && [lindex $row 0] < [lindex $rows end 0]} {
            vectors::fail "$path:$number: time goes back"
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 2} { vectors::fail "$path holds no waveform" }
    return $rows
}

# Crossings of one column of rows through a level: a list of {time rise|fall}
proc vectors::crossings {rows column level} {
    set result {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set v0 [lindex $previous $column]
        set v1 [lindex $row $column]
        if {($v0 < $level) != ($v1 < $level)} {
            set t0 [lindex $previous 0]
            set at [expr {$t0 + ($level - $v0) * ([lindex $row 0] - $t0) / ($v1 - $v0)}]
            lappend result [list $at [expr {$v1 > $v0 ? "rise" : "fall"}]]
        }
        set previous $row
    }
    return $result
}

# Mean of one column of rows from one time to another (ns), trapezoidal, as
# ngspice's meas avg takes it
proc vectors::average {rows column from to} {
    if {$to <= $from} { vectors::fail "empty window from $from to $to ns" }
    if {$from < [lindex $rows 0 0] || $to > [lindex $rows end 0]} {
        vectors::fail "the window from $from to $to ns is not inside the run"
    }
    set area 0.0
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set t0 [lindex $previous 0]
        set t1 [lindex $row 0]
        set previous_value [lindex $previous $column]
        set value [lindex $row $column]
        set previous $row
        if {$t1 <= $from || $t0 >= $to || $t1 == $t0} continue
        set slope [expr {($value - $previous_value) / ($t1 - $t0)}]
        set start [expr {max($t0, $from)}]
        set stop [expr {min($t1, $to)}]
        set at_start [expr {$previous_value + $slope * ($start - $t0)}]
        set at_stop [expr {$previous_value + $slope * ($stop - $t0)}]
        set area [expr {$area + 0.5 * ($at_start + $at_stop) * ($stop - $start)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Value of one column of rows at a time (ns), by linear interpolation
proc vectors::value_at {rows column time} {
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
        vectors::fail "no sample at [format %.3f $time] ns"
    }
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            if {$t1 == $t0} { return [lindex $row $column] }
            set v0 [lindex $previous $column]
            return [expr {$v0 + ([lindex $row $column] - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $row
    }
}

# Rows from one time to another (ns), with a row interpolated at each end
proc vectors::slice {rows from to} {
    if {$to <= $from} { vectors::fail "empty window from $from to $to ns" }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    # The run's last time point may differ from the table's end by rounding
    if {$to > $last && $to - $last < 1e-6} { set to $last }
    if {$from < $first || $to > $last} {
        vectors::fail "the window from [format %.3f $from] to [format %.3f $to] ns is not inside the run"
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $from} { set low $middle } else { set high $middle }
    }
    set result [list [vectors::between [lindex $rows $low] [lindex $rows $high] $from]]
    for {set index $high} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        if {[lindex $row 0] >= $to} {
            lappend result [vectors::between [lindex $rows [expr {$index - 1}]] $row $to]
            return $result
        }
        if {[lindex $row 0] > $from} { lappend result $row }
    }
}

# A row interpolated at a time between two rows
proc vectors::between {before after time} {
    set t0 [lindex $before 0]
    set t1 [lindex $after 0]
    if {$t1 == $t0} { return $after }
    set share [expr {($time - $t0) / ($t1 - $t0)}]
    set row [list $time]
    foreach v0 [lrange $before 1 end] v1 [lrange $after 1 end] {
        lappend row [expr {$v0 + ($v1 - $v0) * $share}]
    }
    return $row
}
