#!/usr/bin/env tclsh
# Gate netlist to SPICE subcircuit, usage: gate_to_spice.tcl NETLIST.v CELLS.spice OUT.spice

proc fail {message} {
    puts stderr "gate_to_spice: $message"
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

# Cell port orders

proc read_cell_ports {path} {
    set ports [dict create]
    set lines [split [string map {"\r" ""} [read_text $path]] "\n"]
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            continue
        }
        while {$i + 1 < $count && [regexp {^\s*\+(.*)$} [lindex $lines [expr {$i + 1}]] -> more]} {
            append rest " $more"
            incr i
        }
        set pins {}
        foreach token [regexp -all -inline {\S+} $rest] {
            if {[string first = $token] >= 0} {
                break
            }
            lappend pins $token
        }
        dict set ports $name $pins
    }
    if {[dict size $ports] == 0} {
        fail "no .subckt found in $path"
    }
    return $ports
}

# Tokenizer

proc tokenize {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    set pattern {\A(?:(\s+)|(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|([0-9]*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)|([0-9]+)|([][(){};:,.=]))}
    while {$position < $length} {
        set rest [string range $text $position end]
        if {![regexp $pattern $rest match space escaped word based number symbol]} {
            fail "cannot parse netlist near '[string range $rest 0 30]'"
        }
        if {$escaped ne ""} {
            lappend tokens [list id [string range $escaped 1 end]]
        } elseif {$word ne ""} {
            lappend tokens [list id $word]
        } elseif {$based ne ""} {
            lappend tokens [list const $based]
        } elseif {$number ne ""} {
            lappend tokens [list num $number]
        } elseif {$symbol ne ""} {
            lappend tokens [list sym $symbol]
        }
        incr position [string length $match]
    }
    return $tokens
}

# Parser state

set tokens {}
set cursor 0

proc peek {} {
    global tokens cursor
    if {$cursor >= [llength $tokens]} {
        return {eof {}}
    }
    return [lindex $tokens $cursor]
}

proc next_token {} {
    global cursor
    set token [peek]
    if {[lindex $token 0] eq "eof"} {
        fail "unexpected end of netlist"
    }
    incr cursor
    return $token
}

proc expect {kind {value {}}} {
    set token [next_token]
    if {[lindex $token 0] ne $kind || ($value ne "" && [lindex $token 1] ne $value)} {
        fail "expected $kind $value, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

proc at_symbol {value} {
    set token [peek]
    return [expr {[lindex $token 0] eq "sym" && [lindex $token 1] eq $value}]
}

# Optional [msb:lsb], returned as a list of bit numbers from msb to lsb
proc parse_range {} {
    if {![at_symbol "\["]} {
        return {}
    }
    next_token
    set msb [expect num]
    expect sym :
    set lsb [expect num]
    expect sym "\]"
    set bits {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set b $msb} {$b != $lsb + $step} {incr b $step} {
        lappend bits $b
    }
    return $bits
}

# Constant like 1'b0 or 4'h5, as bits from msb to lsb
proc constant_bits {text} {
    if {![regexp {^([0-9]*)'[sS]?([bBhHdDoO])([0-9a-fA-F_]+)$} $text -> width base digits]} {
        fail "unsupported constant $text"
    }
    set digits [string map {_ ""} $digits]
    switch -nocase $base {
        b { set value [expr "0b$digits"] }
        o { set value [expr "0o$digits"] }
        h { set value [expr "0x$digits"] }
        d { set value [expr {$digits + 0}] }
    }
    if {$width eq ""} {
        set width 32
    }
    set bits {}
    for {set b [expr {$width - 1}]} {$b >= 0} {incr b -1} {
        lappend bits [expr {($value >> $b) & 1 ? "const1" : "const0"}]
    }
    return $bits
}

# Bit nets of one expression, msb first. A bit net is "NAME" for a scalar and
# "NAME\[b\]" for a bus bit.
proc parse_expression {} {
    global widths
    set token [next_token]
    lassign $token kind value
    if {$kind eq "const"} {
        return [constant_bits $value]
    }
    if {$kind eq "sym" && $value eq "\{"} {
        set bits {}
        while 1 {
            lappend bits {*}[parse_expression]
            if {[at_symbol ,]} {
                next_token
                continue
            }
            expect sym "\}"
            return $bits
        }
    }
    if {$kind ne "id"} {
        fail "unexpected '$value' in an expression"
    }
    if {![dict exists $widths $value]} {
        fail "undeclared net $value"
    }
    set declared [dict get $widths $value]
    if {[at_symbol "\["]} {
        next_token
        set msb [expect num]
        set lsb $msb
        if {[at_symbol :]} {
            next_token
            set lsb [expect num]
        }
        expect sym "\]"
        set selected {}
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set b $msb} {$b != $lsb + $step} {incr b $step} {
            lappend selected $b
        }
    } else {
        set selected $declared
    }
    if {$declared eq "" && $selected ne ""} {
        fail "bit select on scalar net $value"
    }
    if {$selected eq ""} {
        return [list $value]
    }
    set bits {}
    foreach b $selected {
        if {$b ni $declared} {
            fail "bit $b out of range on $value"
        }
        lappend bits "$value\[$b\]"
    }
    return $bits
}

# Net merging for assigns

proc find {net} {
    global parent
    while {[dict exists $parent $net] && [dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

proc join_nets {a b} {
    global parent
    set ra [find $a]
    set rb [find $b]
    if {$ra ne $rb} {
        dict set parent $rb $ra
    }
}

# Main

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh gate_to_spice.tcl NETLIST.v CELLS.spice OUT.spice"
    exit 2
}
lassign $argv netlist_path cells_path out_path

set cell_ports [read_cell_ports $cells_path]
set tokens [tokenize [read_text $netlist_path]]

set module ""
set port_names {}
set directions [dict create]
set widths [dict create]
set instances {}
set assigns {}

expect id module
set module [expect id]
if {[at_symbol (]} {
    next_token
    while {![at_symbol )]} {
        lappend port_names [expect id]
        if {[at_symbol ,]} {
            next_token
        }
    }
    expect sym )
}
expect sym ";"

while 1 {
    set token [next_token]
    lassign $token kind value
    if {$kind ne "id"} {
        fail "unexpected '$value' in module $module"
    }
    switch -- $value {
        endmodule {
            break
        }
        input - output - inout - wire {
            if {[at_symbol "\["] == 0 && [lindex [peek] 1] eq "wire"} {
                next_token
            }
            set bits [parse_range]
            while 1 {
                set name [expect id]
                if {[dict exists $widths $name] && [dict get $widths $name] ne $bits} {
                    fail "net $name declared with two widths"
                }
                dict set widths $name $bits
                if {$value ne "wire"} {
                    dict set directions $name $value
                }
                if {[at_symbol ,]} {
                    next_token
                    continue
                }
                expect sym ";"
                break
            }
        }
        assign {
            set left [parse_expression]
            expect sym =
            set right [parse_expression]
            expect sym ";"
            if {[llength $left] != [llength $right]} {
                fail "assign of [llength $right] bits to [llength $left]"
            }
            foreach l $left r $right {
                if {[string match const* $l]} {
                    fail "assign to a constant"
                }
                lappend assigns $l $r
            }
        }
        default {
            set cell $value
            if {![dict exists $cell_ports $cell]} {
                fail "cell $cell is not in $cells_path"
            }
            if {[at_symbol #]} {
                fail "parameters on instance of $cell"
            }
            set name [expect id]
            expect sym (
            set pins [dict create]
            while {![at_symbol )]} {
                expect sym .
                set pin [expect id]
                expect sym (
                if {[at_symbol )]} {
                    fail "pin $pin of $name left unconnected"
                }
                set bits [parse_expression]
                expect sym )
                if {[llength $bits] != 1} {
                    fail "pin $pin of $name connects [llength $bits] bits"
                }
                if {[dict exists $pins $pin]} {
                    fail "pin $pin of $name connected twice"
                }
                dict set pins $pin [lindex $bits 0]
                if {[at_symbol ,]} {
                    next_token
                }
            }
            expect sym )
            expect sym ";"
            lappend instances [list $name $cell $pins]
        }
    }
}
if {[lindex [peek] 0] ne "eof"} {
    fail "more than one module, flatten the netlist first"
}

foreach port $port_names {
    if {![dict exists $directions $port]} {
        fail "port $port has no direction"
    }
}

# Port bits keep the module's order with buses flattened LSB first (A0 .. A3)
set port_bits {}
set spice_name [dict create]
foreach port $port_names {
    set bits [dict get $widths $port]
    if {$bits eq ""} {
        lappend port_bits $port
        dict set spice_name $port $port
        continue
    }
    foreach b [lsort -integer $bits] {
        lappend port_bits "$port\[$b\]"
        dict set spice_name "$port\[$b\]" "$port$b"
    }
}
foreach supply {VDD VSS} {
    if {[dict exists $widths $supply]} {
        fail "net $supply clashes with the supply ports"
    }
}

# Merge assigned nets. Two ports, or a port and a constant, on one net cannot be
# written without a cell between them, so that is an error.
set parent [dict create]
foreach {l r} $assigns {
    join_nets $l $r
}
set class_port [dict create]
set class_const [dict create]
foreach bit $port_bits {
    set root [find $bit]
    if {[dict exists $class_port $root]} {
        fail "ports [dict get $class_port $root] and $bit are shorted by an assign"
    }
    dict set class_port $root $bit
}
foreach constant {const0 const1} {
    set root [find $constant]
    if {[dict exists $class_const $root]} {
        fail "constants 0 and 1 are shorted by an assign"
    }
    dict set class_const $root $constant
    if {[dict exists $class_port $root]} {
        fail "port [dict get $class_port $root] is tied to a constant"
    }
}

set used_names [dict create VDD 1 VSS 1]
foreach bit $port_bits {
    set name [dict get $spice_name $bit]
    if {[dict exists $used_names $name]} {
        fail "port name $name is used twice"
    }
    dict set used_names $name 1
}

proc net_name {bit} {
    global class_port class_const spice_name used_names internal_name
    set root [find $bit]
    if {[dict exists $class_port $root]} {
        return [dict get $spice_name [dict get $class_port $root]]
    }
    if {[dict exists $class_const $root]} {
        return [expr {[dict get $class_const $root] eq "const1" ? "VDD" : "VSS"}]
    }
    if {[dict exists $internal_name $root]} {
        return [dict get $internal_name $root]
    }
    regsub -all {\[([0-9]+)\]} $root {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    set base $name
    set suffix 1
    while {[dict exists $used_names $name]} {
        set name "${base}_$suffix"
        incr suffix
    }
    dict set used_names $name 1
    dict set internal_name $root $name
    return $name
}
set internal_name [dict create]

# Instances
set supply_of {VPWR VDD VPB VDD VGND VSS VNB VSS}
set lines {}
set driven [dict create]
set instance_names [dict create]
foreach instance $instances {
    lassign $instance name cell pins
    set order [dict get $cell_ports $cell]
    foreach pin [dict keys $pins] {
        if {$pin ni $order} {
            fail "$cell has no pin $pin (instance $name)"
        }
    }
    set nodes {}
    foreach pin $order {
        if {[dict exists $supply_of $pin]} {
            if {[dict exists $pins $pin]} {
                fail "supply pin $pin of $name is connected in the netlist"
            }
            lappend nodes [dict get $supply_of $pin]
            continue
        }
        if {![dict exists $pins $pin]} {
            fail "pin $pin of $name ($cell) is not connected"
        }
        set net [net_name [dict get $pins $pin]]
        lappend nodes $net
        dict set driven $net 1
    }
    regsub -all {[^A-Za-z0-9_]} $name _ element
    set base $element
    set suffix 1
    while {[dict exists $instance_names $element]} {
        set element "${base}_$suffix"
        incr suffix
    }
    dict set instance_names $element 1
    lappend lines "X$element [join $nodes] $cell"
}
if {[llength $lines] == 0} {
    fail "no cell instances in $module"
}

# Every output must reach a cell
foreach bit $port_bits {
    set port [lindex [split $bit "\["] 0]
    set name [dict get $spice_name $bit]
    if {[dict get $directions $port] ne "input" && ![dict exists $driven $name]} {
        fail "output $name is not connected to any cell"
    }
}

set header {}
foreach bit $port_bits {
    lappend header [dict get $spice_name $bit]
}
lappend header VDD VSS

set text "* $module, generated by scripts/gate_to_spice.tcl from [file tail $netlist_path]\n\n"
append text ".subckt $module"
set column 0
foreach node $header {
    if {$column == 12} {
        append text "\n+"
        set column 0
    }
    append text " $node"
    incr column
}
append text "\n"
append text [join $lines "\n"]
append text "\n.ends $module\n"

if {[catch {
    file mkdir [file dirname $out_path]
    set channel [open $out_path w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    fail "cannot write $out_path: $message"
}
