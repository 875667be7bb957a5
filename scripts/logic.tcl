#!/usr/bin/env tclsh
# Controller logic bench in Icarus, usage: logic.tcl [LOG ...]
#   Without arguments it compiles benches/logic_tb.sv around the macro model
#   and runs it twice in $SIGNOFF_DIR (or build/logic): once with a write
#   request on the bus through the power-down reset and once idle. With LOG
#   arguments it only judges logs that earlier runs left.

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Figures of one run. The testbench prints them only at the end of its
# sequence, and prints one FAIL line for every failed check.
proc judge {name text} {
    if {[regexp -line {^FATAL} $text]} {
        fail "$name: the testbench stopped before its end"
    }
    set figures [dict create]
    foreach figure {checks reset_unknowns failures} {
        set lines [regexp -all -inline -line "^$figure = .*\$" $text]
        if {[llength $lines] != 1} {
            fail "$name: [llength $lines] lines of $figure, want 1"
        }
        if {![regexp "^$figure = (\[0-9\]+)\$" [lindex $lines 0] -> value]} {
            fail "$name: cannot read '[lindex $lines 0]'"
        }
        dict set figures $figure [scan $value %d]
    }
    if {[dict get $figures checks] == 0} {
        fail "$name: no check was made"
    }
    set listed [regexp -all -line {^\s*[0-9]+ FAIL } $text]
    if {$listed != [dict get $figures failures]} {
        fail "$name: $listed FAIL lines against failures = [dict get $figures failures]"
    }
    return $figures
}

proc run {command log} {
    set status [catch {exec {*}$command >$log 2>@1} message]
    if {$status} {
        if {[file exists $log]} {
            puts stderr [read_text $log]
        }
        fail "[lindex $command 0] failed: $message"
    }
}

# Logs to judge
set logs {}
if {$argc > 0} {
    set logs $argv
} else {
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set out $env(SIGNOFF_DIR)
    } else {
        set out [file join $root build logic]
    }
    file mkdir $out

    set sources [list $cells/primitives.v $cells/sky130_fd_sc_hd.v $root/rtl/bogsel_ctrl.sv]
    lappend sources {*}[lsort [glob -nocomplain $root/model/*.sv]] $root/benches/logic_tb.sv
    foreach source $sources {
        if {![file exists $source]} {
            fail "missing $source"
        }
    }
    set image [file join $out logic_tb.vvp]
    file delete $image
    run [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $cells -s logic_tb -o $image {*}$sources] \
        [file join $out compile.log]

    foreach {label plusargs} {request {} idle +idle_reset} {
        set log [file join $out logic_$label.log]
        run [list vvp -n $image {*}$plusargs] $log
        lappend logs $log
    }
}

# Figures, summed over the runs
set totals [dict create checks 0 reset_unknowns 0 failures 0]
foreach log $logs {
    set figures [judge $log [read_text $log]]
    dict for {figure value} $figures {
        dict incr totals $figure $value
    }
    puts "[file tail $log]: [dict get $figures checks] checks, [dict get $figures failures] failed,\
          [dict get $figures reset_unknowns] outputs unknown after the reset"
}
puts "failures = [dict get $totals failures]"
puts "reset_unknowns = [dict get $totals reset_unknowns]"
