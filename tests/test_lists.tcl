source [file join [file dirname [info script]] testing.tcl]

# Include paths in the configurations are from the project's root
cd $root
set cases tests/cases/lists
set configs $cases/signoff

proc lists {met pending {folder ""}} {
    if {$folder eq ""} { set folder $::configs }
    return [run_script scripts/check_lists.tcl $::cases/$met $::cases/$pending $folder]
}

proc expect_fail {result pattern} {
    lassign $result code output
    expect {$code != 0} "exit 0: $output"
    expect {[regexp -line -- $pattern $output]} "no line matches '$pattern': $output"
}

test "a good pair passes" {
    lassign [lists good.met good.pending] code output
    expect {$code == 0} "exit $code: $output"
    expect {[regexp {^lists: 3 rows met, none of them pending; 4 pending rows, 1 of the specification} $output]} "summary: $output"
}

test "a met row on the pending list fails, with its variants" {
    set result [lists good.met met_on_pending.pending]
    expect_fail $result {met_on_pending.pending:2: small:spec:function is met}
    expect_fail $result {met_on_pending.pending:3: small-fast:spec:own_row is met}
    expect {![regexp {small:spec:power} [lindex $result 1]]} "an unmet row named: [lindex $result 1]"
}

test "a * under spec fails" {
    expect_fail [lists good.met star.pending] {star.pending:2: small:spec:pow\*: a \* stands for more than one row}
}

test "a bare NAME:spec fails" {
    expect_fail [lists good.met bare.pending] {bare.pending:2: small:spec names no row}
}

test "a met line not of the form NAME:spec:ROW fails" {
    expect_fail [lists malformed.met good.pending] {malformed.met:2: not NAME:spec:ROW: small:own_row$}
}

test "a met row or configuration that does not exist fails" {
    set result [lists unknown.met good.pending]
    expect_fail $result {unknown.met:2: small:spec:speed: no row speed}
    expect_fail $result {unknown.met:3: large:spec:function: no configuration large}
}

test "a missing met list fails" {
    expect_fail [lists none.met good.pending] {none.met: missing}
}

test "a missing pending list fails" {
    expect_fail [lists good.met none.pending] {none.pending: missing}
}

test "a reason wrapped onto an indented line fails" {
    expect_fail [lists good.met garbled.pending] {garbled.pending:3: indented line}
}

test "a configuration whose included file is missing fails" {
    expect_fail [lists good.met good.pending $cases/broken] {none.limits.toml: missing}
}

set folder [scratch]

test "a met line with a carriage return fails" {
    write_file $folder/crlf.met "small:spec:function\r\nsmall:spec:own_row\n"
    lassign [run_script scripts/check_lists.tcl $folder/crlf.met $cases/good.pending $configs] code output
    expect {$code != 0} "exit 0: $output"
    expect {[regexp {crlf.met:1: not NAME:spec:ROW} $output]} "line 1 not named: $output"
}

test "a pending key without its reason fails" {
    write_file $folder/short.pending "small:spec:power missed\n"
    lassign [run_script scripts/check_lists.tcl $cases/good.met $folder/short.pending $configs] code output
    expect {$code != 0} "exit 0: $output"
    expect {[regexp {short.pending:1: small:spec:power has no reason} $output]} "not named: $output"
}

test "a pending key that stands twice fails" {
    write_file $folder/twice.pending "small:spec:power  missed at tt by far\nsmall:spec:power  missed at ss by far\n"
    lassign [run_script scripts/check_lists.tcl $cases/good.met $folder/twice.pending $configs] code output
    expect {$code != 0} "exit 0: $output"
    expect {[regexp {twice.pending:2: small:spec:power stands twice} $output]} "not named: $output"
}

test "a met list with no row fails" {
    write_file $folder/empty.met "# Met rows\n"
    lassign [run_script scripts/check_lists.tcl $folder/empty.met $cases/good.pending $configs] code output
    expect {$code != 0} "exit 0: $output"
    expect {[regexp {empty.met: no met row} $output]} "not named: $output"
}

test "a folder in place of the met list fails" {
    lassign [run_script scripts/check_lists.tcl $folder $cases/good.pending $configs] code output
    expect {$code != 0} "exit 0: $output"
}

test {a [[spec]] table with no name fails} {
    file mkdir $folder/nameless
    write_file $folder/nameless/small.toml "\[\[spec\]\]\nfigure = \"read.split_mv\"\n"
    lassign [run_script scripts/check_lists.tcl $cases/good.met $cases/good.pending $folder/nameless] code output
    expect {$code != 0} "exit 0: $output"
    expect {[regexp {small.toml:1: \[\[spec\]\] with no name} $output]} "not named: $output"
}

file delete -force $folder
exit [report]
