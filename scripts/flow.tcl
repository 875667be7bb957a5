# Stock OpenROAD flow on bogsel_ctrl, then its worst slack and violations
# usage: tclsh scripts/flow.tcl
#        tclsh scripts/flow.tcl -read ROUTE_LOG SLACK_REPORT FINAL_SDC

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path] || [catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# Worst slack over the corners, from lines "CORNER setup|hold SLACK"
proc worst_slack {text check} {
    set worst ""
    set corners {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) (setup|hold) (-?[0-9]+\.[0-9]+)$} $line -> corner kind slack]} {
            fail "unreadable slack line '$line'"
        }
        if {$kind ne $check} continue
        # A slack this large means that no path was timed
        if {abs($slack) > 1e3} { fail "no $check path timed at the $corner corner" }
        lappend corners $corner
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {[lsort $corners] ne {fast slow}} { fail "$check slack for corners '$corners', want slow and fast" }
    return $worst
}

# Routing DRC and antenna violations, from the route step's log
proc violations {text} {
    set drc [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $text]
    if {$drc eq ""} { fail "no DRC count in the route log" }
    set last [string last {[INFO DRT-0199]} $text]
    if {[string first {[INFO DRT-0198] Complete detail routing.} $text $last] < 0} {
        fail "detail routing did not complete after its last DRC count"
    }

    # The last check is the one on the finished routing
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} $text]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$} $text]
    if {$nets eq "" || $pins eq ""} { fail "no antenna check in the route log" }
    if {[string last {[INFO ANT-0002]} $text] < $last} { fail "no antenna check after detail routing" }
    return [expr {[lindex $drc end] + [lindex $nets end]}]
}

proc check_derate {text} {
    foreach {edge value} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$edge ${value}0*\$" $text]} {
            fail "the final SDC has no $edge derate of $value"
        }
    }
}

proc report {route_log slack_report final_sdc} {
    set slacks [read_text $slack_report]
    set setup [worst_slack $slacks setup]
    set hold [worst_slack $slacks hold]
    set count [violations [read_text $route_log]]
    check_derate [read_text $final_sdc]
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "violations = $count"
}

if {[lindex $argv 0] eq "-read"} {
    if {$argc != 4} { fail "usage: flow.tcl -read ROUTE_LOG SLACK_REPORT FINAL_SDC" }
    report {*}[lrange $argv 1 end]
    exit 0
}
if {$argc != 0} { fail "usage: flow.tcl \[-read ROUTE_LOG SLACK_REPORT FINAL_SDC\]" }

# Flow
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set env(TMPDIR) /tmp
if {![info exists env(TERM)]} { set env(TERM) dumb }

set root [file normalize [file join [file dirname [info script]] ..]]
set work $root/build/flow
file delete -force $work
file mkdir $work
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1]
if {[catch {exec {*}$command >& $work/make.log}]} {
    fail "the flow stopped, see build/flow/make.log"
}

set stage sky130hd/bogsel_ctrl/base
report $work/logs/$stage/5_2_route.log $work/reports/$stage/6_corner_slack.rpt $work/results/$stage/6_final.sdc
