# Small test helpers: each test file sources this and calls test and run_script

set ::passed 0
set ::failed 0
set ::root [file normalize [file join [file dirname [info script]] ..]]

proc test {name body} {
    if {[catch {uplevel 1 $body} message]} {
        incr ::failed
        puts "FAIL $name: $message"
    } else {
        incr ::passed
        puts "ok   $name"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} { error $message }
}

# Runs a Tcl script of the project; returns {exit output}
proc run_script {script args} {
    set command [list tclsh [file join $::root $script] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} { return [list [lindex [dict get $options -errorcode] 2] $output] }
        return [list 1 $output]
    }
    return [list 0 $output]
}

# Value of "name = number" in a script's output, or "" where it is missing
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}

proc scratch {} {
    set folder [file join /tmp bogsel_tests_[pid]]
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Piecewise-linear value of a list of time and value pairs at t
proc pwl {points t} {
    set previous ""
    foreach {at value} $points {
        if {$t <= $at} {
            if {$previous eq ""} { return $value }
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($t - $t0) / ($at - $t0)}]
        }
        set previous [list $at $value]
    }
    return [lindex $points end]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc report {} {
    puts "$::passed passed, $::failed failed"
    return $::failed
}
