source [file join [file dirname [info script]] testing.tcl]

set cases [file join $::root tests cases]

proc read_flow {route slack sdc} {
    global cases
    return [run_script scripts/flow.tcl -read $cases/$route $cases/$slack $cases/$sdc]
}

proc fails {route slack sdc} {
    lassign [read_flow $route $slack $sdc] code output
    expect {$code != 0} "exit 0: $output"
    foreach name {setup_slack_ns hold_slack_ns violations} {
        expect {[figure $output $name] eq ""} "$name printed: $output"
    }
}

test "clean route gives the worst slack of each check" {
    lassign [read_flow flow_route_clean.txt flow_slack.rpt flow_final.sdc] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output setup_slack_ns] == 0.5169} "setup: $output"
    expect {[figure $output hold_slack_ns] == 0.2950} "hold: $output"
    expect {[figure $output violations] == 0} "violations: $output"
}

test "the worst corner is found in either order and keeps its sign" {
    lassign [read_flow flow_route_clean.txt flow_slack_reversed.rpt flow_final.sdc] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output setup_slack_ns] == -0.21} "setup: $output"
    expect {[figure $output hold_slack_ns] == -0.05} "hold: $output"
}

test "last DRC count plus last antenna nets" {
    lassign [read_flow flow_route_dirty.txt flow_slack.rpt flow_final.sdc] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output violations] == 5} "violations: $output"
}

test "a missing report fails" {
    fails flow_route_clean.txt flow_slack_none.rpt flow_final.sdc
    fails flow_route_none.txt flow_slack.rpt flow_final.sdc
    fails flow_route_clean.txt flow_slack.rpt flow_none.sdc
}

test "a garbled slack line fails" {
    fails flow_route_clean.txt flow_slack_garbled.rpt flow_final.sdc
}

test "a missing corner fails" {
    fails flow_route_clean.txt flow_slack_one_corner.rpt flow_final.sdc
}

test "an untimed check fails" {
    fails flow_route_clean.txt flow_slack_untimed.rpt flow_final.sdc
}

test "an unfinished route fails" {
    fails flow_route_unfinished.txt flow_slack.rpt flow_final.sdc
}

test "a route log without its antenna check fails" {
    fails flow_route_no_antenna.txt flow_slack.rpt flow_final.sdc
}

test "a missing or other derate fails" {
    fails flow_route_clean.txt flow_slack.rpt flow_no_derate.sdc
    fails flow_route_clean.txt flow_slack.rpt flow_wrong_derate.sdc
}

test "an empty slack report fails" {
    set folder [scratch]
    write_file $folder/empty.rpt ""
    lassign [run_script scripts/flow.tcl -read $cases/flow_route_clean.txt $folder/empty.rpt $cases/flow_final.sdc] code output
    expect {$code != 0} "exit 0: $output"
}

exit [report]
