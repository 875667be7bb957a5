# Bogsel column layout: 16 bitcells, precharge, write driver and sense amplifier

# Device order in each leaf, left to right. Sizes come from the leaf netlists,
# so a retuned device needs no change here. ptap and ntap:PORT are well taps,
# and a trailing /m draws the device mirrored (drain left).
set order(bitcell) {ptap MAL MNL ntap:VDD MPL MPR/m MNR/m MAR/m}
set order(precharge) {ntap:VDDP MPBL MPEQ MPBLB/m}
set order(write_driver) {
    ptap ntap:VDDP MDP MDN MSP1 MSP2 MSN1 MSN2 MSP3 MSN3 MNBL MNFOOT
    MNBLB/m MSBN3/m MSBP3/m MSBN2/m MSBN1/m MSBP2/m MSBP1/m
    ptap ntap:VDDP MB1P MB1N MB2P MB2N CBOOST
}
set order(sense_amp) {
    ptap ntap:VDDP MISO MLP MLN MTAIL MLNB/m MLPB/m MISOB/m ntap:VDDP ptap
    MRSTP MRSTN MRST1 MRST2 MSET2/m MSET1/m MSETN/m MSETP/m
    ptap ntap:VDDP MOP MON MONB/m MOPB/m MCLR
    ptap MQ1N MQ2N ntap:VDD MQ1P MQ2P
}

# Blocks from the bottom up
set stack {xsense_amp xwrite_driver xprecharge}
for {set row 0} {$row < 16} {incr row} {lappend stack xcell$row}

# Vertical supply and bitline straps on metal3. BLB sits just right of the
# bitcell, so its x is set once the cells are placed.
set spine_x(VSS) -3.6
set spine_x(VDD) -2.6
set spine_x(VDDP) -1.6
set spine_x(BL) -0.7
set spine_width(VSS) 0.6
set spine_width(VDD) 0.6
set spine_width(VDDP) 0.6
set spine_width(BL) 0.4
set spine_width(BLB) 0.4

# Column nets labelled besides the ports
set named_nets {BL BLB SA_OUT SA_OUTB}
for {set row 0} {$row < 16} {incr row} {lappend named_nets Q$row QB$row}

set root [file normalize [file join [file dirname [info script]] ..]]

# Netlist reading

proc read_cards {path} {
    set handle [open $path]
    set cards {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    close $handle
    return $cards
}

proc parameter {card name} {
    foreach word $card {
        if {[string match -nocase "$name=*" $word]} {
            return [string range $word [string length $name]+1 end]
        }
    }
    error "no $name on: $card"
}

proc read_leaf {cell path} {
    global ports devices
    set inside 0
    foreach card [read_cards $path] {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports($cell) [lrange $words 2 end]
            set inside 1
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match -nocase x* $keyword]} {
            set name [string range [lindex $words 0] 1 end]
            set first_parameter [lsearch -glob $words *=*]
            set model [lindex $words [expr {$first_parameter - 1}]]
            set nodes [lrange $words 1 [expr {$first_parameter - 2}]]
            set width [parameter $words W]
            set length [parameter $words L]
            if {[string match *cap_mim* $model]} {
                set fingers 1
            } else {
                set fingers [parameter $words nf]
            }
            if {$fingers != 1} {error "$cell $name: nf=$fingers is not drawn"}
            set devices($cell,$name) [list $model $nodes $width $length]
        }
    }
    if {![info exists ports($cell)]} {error "no subcircuit $cell in $path"}
}

foreach cell {bitcell precharge write_driver sense_amp} {
    read_leaf $cell [file join $root build netlist $cell.spice]
}

foreach card [read_cards [file join $root spice column.spice]] {
    set words [regexp -all -inline {\S+} $card]
    if {[string tolower [lindex $words 0]] eq ".subckt"} {
        set column_ports [lrange $words 2 end]
    } elseif {[string match -nocase x* [lindex $words 0]]} {
        set instance [lindex $words 0]
        set cell_of($instance) [lindex $words end]
        set nets_of($instance) [lrange $words 1 end-1]
    }
}

# Geometry helpers (um, snapped to the 5 nm grid)

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc tag {layer x1 y1 x2 y2 text} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $text c $layer
}

# Contact pitch inside a device, gate centre to source and drain columns
proc half_pitch {length} {
    return [expr {max(0.45, 0.14 + $length / 2.0)}]
}

# Items of one block: devices, taps and the MIM, with their net on each column
proc items_of {instance} {
    global order devices ports cell_of nets_of
    set cell $cell_of($instance)
    foreach formal $ports($cell) actual $nets_of($instance) {
        set net($formal) $actual
    }
    set items {}
    foreach entry $order($cell) {
        set mirrored [string match */m $entry]
        set name [lindex [split $entry /] 0]
        if {$name eq "ptap"} {
            lappend items [dict create kind tap row n nets [list $net(VSS)] offsets {0}]
            continue
        }
        if {[string match ntap:* $name]} {
            set body $net([string range $name 5 end])
            lappend items [dict create kind tap row p nets [list $body] offsets {0} body $body]
            continue
        }
        lassign $devices($cell,$name) model nodes width length
        set local {}
        foreach node $nodes {
            if {[info exists net($node)]} {
                lappend local $net($node)
            } else {
                lappend local ${instance}_$node
            }
        }
        if {[string match *cap_mim* $model]} {
            lappend items [dict create kind mim row none nets $local width $width length $length]
            continue
        }
        lassign $local drain gate source body
        set half [half_pitch $length]
        if {$mirrored} {
            set columns [list $drain $gate $source]
        } else {
            set columns [list $source $gate $drain]
        }
        set row [expr {[string match *pfet* $model] ? "p" : "n"}]
        lappend items [dict create kind fet row $row nets $columns \
            offsets [list 0 $half [expr {2 * $half}]] width $width length $length body $body]
    }
    return $items
}

# Place items left to right: every metal1 column has its own x, diffusions
# in one row keep 0.27 apart, and n-wells on different supplies 1.27 apart.
proc place {items} {
    set cursor 0.0
    set last_column -10.0
    set last_right(n) -10.0
    set last_right(p) -10.0
    set last_body ""
    set placed {}
    foreach item $items {
        set row [dict get $item row]
        if {[dict get $item kind] eq "mim"} {
            set x [expr {$last_column + 1.0}]
            dict set item x $x
            lappend placed $item
            continue
        }
        set span [lindex [dict get $item offsets] end]
        set x [expr {$last_column + 0.45}]
        set x [expr {max($x, $last_right($row) + 0.27 + 0.145)}]
        if {$row eq "p" && $last_body ne "" && [dict get $item body] ne $last_body} {
            set x [expr {max($x, $last_right(p) + 0.36 + 1.27 + 0.145)}]
        }
        set x [snap $x]
        dict set item x $x
        set last_column [expr {$x + $span}]
        set last_right($row) [expr {$x + $span + 0.145}]
        if {$row eq "p"} {set last_body [dict get $item body]}
        lappend placed $item
    }
    return $placed
}

# Left-edge channel assignment of one track per net interval
proc assign_tracks {spans} {
    set sorted [lsort -real -index 1 $spans]
    set track_end {}
    set result {}
    foreach span $sorted {
        lassign $span net left right
        set chosen -1
        for {set t 0} {$t < [llength $track_end]} {incr t} {
            if {$left > [lindex $track_end $t] + 0.2} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            lappend track_end $right
            set chosen [expr {[llength $track_end] - 1}]
        } else {
            lset track_end $chosen $right
        }
        dict set result $net $chosen
    }
    return [list $result [llength $track_end]]
}

# MIM geometry: capm at (mx, my), bottom plate strap left, top plate island right
proc mim_taps {item} {
    set mx [expr {[dict get $item x] + 0.64}]
    set side [dict get $item width]
    set island [expr {$mx + $side + 1.34 + 0.05}]
    return [list $mx [expr {$mx - 0.44}] [expr {$island + 0.3}]]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw one block with its bottom at y0; return its top
proc draw_block {instance y0} {
    global placed spine_x spine_reach named_nets column_ports

    set items $placed($instance)
    set height(n) 0.0
    set height(p) 0.0
    set spans {}
    foreach item $items {
        set row [dict get $item row]
        set kind [dict get $item kind]
        if {$kind eq "fet"} {
            set height($row) [expr {max($height($row), [dict get $item width])}]
        } elseif {$kind eq "tap"} {
            set height($row) [expr {max($height($row), 0.53)}]
        }
        if {$kind eq "mim"} {
            lassign [mim_taps $item] mx plate_x top_x
            lassign [dict get $item nets] top bottom
            lappend columns($top) $top_x
            lappend columns($bottom) $plate_x
        } else {
            foreach net [dict get $item nets] offset [dict get $item offsets] {
                lappend columns($net) [expr {[dict get $item x] + $offset}]
            }
        }
    }
    foreach net [array names columns] {
        set xs $columns($net)
        if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
        set xs [lsort -real $xs]
        lappend spans [list $net [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
    }
    lassign [assign_tracks $spans] track_of tracks

    set n_top [expr {$y0 + 0.34 + $height(n)}]
    set first_track [expr {$n_top + 0.75}]
    set pitch 0.46
    set last_track [expr {$first_track + ($tracks - 1) * $pitch}]
    set p_bottom [expr {$last_track + 0.75}]
    set top [expr {$p_bottom + $height(p) + 0.18}]
    foreach span $spans {
        lassign $span net left right
        set y($net) [expr {$first_track + [dict get $track_of $net] * $pitch}]
    }

    # tracks
    foreach span $spans {
        lassign $span net left right
        rect metal2 $left [expr {$y($net) - 0.15}] $right [expr {$y($net) + 0.15}]
        if {[info exists spine_x($net)]} {
            via2_at $spine_x($net) $y($net)
            lappend spine_reach($net) $y($net)
        } elseif {[lsearch -exact $column_ports $net] >= 0 || [lsearch -exact $named_nets $net] >= 0} {
            tag metal2 $left [expr {$y($net) - 0.15}] [expr {$left + 0.3}] [expr {$y($net) + 0.15}] $net
        }
    }

    # devices and taps
    set wells {}
    foreach item $items {
        set kind [dict get $item kind]
        set row [dict get $item row]
        set x [dict get $item x]
        if {$kind eq "mim"} {
            draw_mim $item [expr {$first_track - 0.15}] $y([lindex [dict get $item nets] 0]) $y([lindex [dict get $item nets] 1])
            continue
        }
        if {$row eq "n"} {
            set sign 1
            set edge $n_top
        } else {
            set sign -1
            set edge $p_bottom
        }
        if {$kind eq "tap"} {
            set net [lindex [dict get $item nets] 0]
            if {$row eq "n"} {
                rect psd [expr {$x - 0.145}] [expr {$edge - 0.53}] [expr {$x + 0.145}] $edge
                set layer psc
            } else {
                rect nsd [expr {$x - 0.145}] $edge [expr {$x + 0.145}] [expr {$edge + 0.53}]
                set layer nsc
                lappend wells [list [dict get $item body] [expr {$x - 0.145}] [expr {$x + 0.145}]]
            }
            set inner [expr {$edge - $sign * 0.18}]
            set outer [expr {$edge - $sign * 0.35}]
            rect locali [expr {$x - 0.085}] [expr {$outer - $sign * 0.1}] [expr {$x + 0.085}] [expr {$inner + $sign * 0.1}]
            rect $layer [expr {$x - 0.085}] $outer [expr {$x + 0.085}] $inner
            rect mcon [expr {$x - 0.085}] $outer [expr {$x + 0.085}] $inner
            draw_stub $x [expr {$outer - $sign * 0.06}] $y($net)
            continue
        }
        set width [dict get $item width]
        set length [dict get $item length]
        lassign [dict get $item nets] left_net gate_net right_net
        lassign [dict get $item offsets] left_offset gate_offset right_offset
        set gate_x [expr {$x + $gate_offset}]
        set far [expr {$edge - $sign * $width}]
        if {$row eq "n"} {
            set diffusion ndiff
            set contact ndc
        } else {
            set diffusion pdiff
            set contact pdc
            lappend wells [list [dict get $item body] [expr {$x - 0.145}] [expr {$x + $right_offset + 0.145}]]
        }
        rect $diffusion [expr {$x - 0.145}] [expr {min($edge, $far)}] [expr {$x + $right_offset + 0.145}] [expr {max($edge, $far)}]

        # source and drain columns
        foreach offset [list $left_offset $right_offset] net [list $left_net $right_net] {
            set column [expr {$x + $offset}]
            set inner [expr {$edge - $sign * 0.06}]
            set outer [expr {$far + $sign * 0.06}]
            rect locali [expr {$column - 0.085}] [expr {$outer - $sign * 0.08}] [expr {$column + 0.085}] [expr {$inner + $sign * 0.08}]
            rect $contact [expr {$column - 0.085}] [expr {min($inner, $outer)}] [expr {$column + 0.085}] [expr {max($inner, $outer)}]
            rect mcon [expr {$column - 0.085}] [expr {min($inner, $outer)}] [expr {$column + 0.085}] [expr {max($inner, $outer)}]
            draw_stub $column [expr {$outer - $sign * 0.06}] $y($net)
        }

        # gate and its contact toward the tracks
        set pad [expr {max(0.27, $length)}]
        set near [expr {$edge + $sign * 0.16}]
        set beyond [expr {$edge + $sign * 0.49}]
        rect poly [expr {$gate_x - $length / 2.0}] [expr {min($far - $sign * 0.13, $near)}] [expr {$gate_x + $length / 2.0}] [expr {max($far - $sign * 0.13, $near)}]
        rect poly [expr {$gate_x - $pad / 2.0}] [expr {min($near, $beyond)}] [expr {$gate_x + $pad / 2.0}] [expr {max($near, $beyond)}]
        set cut_inner [expr {$edge + $sign * 0.24}]
        set cut_outer [expr {$edge + $sign * 0.41}]
        rect locali [expr {$gate_x - 0.085}] [expr {min($near, $beyond) - 0.02}] [expr {$gate_x + 0.085}] [expr {max($near, $beyond) + 0.02}]
        rect pc [expr {$gate_x - 0.085}] [expr {min($cut_inner, $cut_outer)}] [expr {$gate_x + 0.085}] [expr {max($cut_inner, $cut_outer)}]
        rect mcon [expr {$gate_x - 0.085}] [expr {min($cut_inner, $cut_outer)}] [expr {$gate_x + 0.085}] [expr {max($cut_inner, $cut_outer)}]
        draw_stub $gate_x [expr {$cut_inner - $sign * 0.06}] $y($gate_net)
    }

    # n-wells, one per run of p items on the same supply
    set runs {}
    foreach well $wells {
        lassign $well body left right
        if {[llength $runs] > 0 && [lindex $runs end 0] eq $body} {
            lset runs end 2 $right
        } else {
            lappend runs [list $body $left $right]
        }
    }
    foreach run $runs {
        lassign $run body left right
        rect nwell [expr {$left - 0.18}] [expr {$p_bottom - 0.18}] [expr {$right + 0.18}] $top
    }
    return $top
}

# Metal1 column from a contact to its track, ending on a via1
proc draw_stub {x from track_y} {
    if {$track_y > $from} {
        set end [expr {$track_y + 0.17}]
    } else {
        set end [expr {$track_y - 0.17}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {min($from, $end)}] [expr {$x + 0.13}] [expr {max($from, $end)}]
    via1_at $x $track_y
}

# Boost capacitor: metal3 bottom plate strapped down to its track on the left,
# top plate through metal4 to a metal3 island 1.34 um away (capm.11)
proc draw_mim {item my top_track bottom_track} {
    lassign [mim_taps $item] mx plate_x top_x
    set side [dict get $item width]
    set length [dict get $item length]
    rect metal3 [expr {$mx - 0.64}] [expr {$my - 0.14}] [expr {$mx + $side + 0.14}] [expr {$my + $length + 0.14}]
    rect mimcap $mx $my [expr {$mx + $side}] [expr {$my + $length}]
    rect mimcc [expr {$mx + 0.08}] [expr {$my + 0.08}] [expr {$mx + $side - 0.08}] [expr {$my + $length - 0.08}]
    rect metal4 [expr {$mx + 0.03}] [expr {$my + 0.03}] [expr {$mx + $side - 0.03}] [expr {$my + $length - 0.03}]

    rect metal3 [expr {$plate_x - 0.2}] [expr {min($my, $bottom_track - 0.2)}] [expr {$plate_x + 0.2}] [expr {max($my, $bottom_track + 0.2)}]
    via2_at $plate_x $bottom_track

    set middle [expr {$my + $length / 2.0}]
    rect metal4 [expr {$mx + $side - 0.1}] [expr {$middle - 0.3}] [expr {$top_x + 0.3}] [expr {$middle + 0.3}]
    rect via3 [expr {$top_x - 0.16}] [expr {$middle - 0.16}] [expr {$top_x + 0.16}] [expr {$middle + 0.16}]
    rect metal3 [expr {$top_x - 0.3}] [expr {min($middle - 0.3, $top_track - 0.2)}] [expr {$top_x + 0.3}] [expr {max($middle + 0.3, $top_track + 0.2)}]
    via2_at $top_x $top_track
}

# Build

drc off
load column -silent
select top cell
erase

foreach instance $stack {
    set placed($instance) [place [items_of $instance]]
}
set cell_right 0.0
foreach item $placed(xcell0) {
    set cell_right [expr {max($cell_right, [dict get $item x] + [lindex [dict get $item offsets] end] + 0.145)}]
}
set spine_x(BLB) [snap [expr {$cell_right + 0.7}]]

set y 0.0
foreach instance $stack {
    set y [draw_block $instance $y]
}

# straps and their labels
foreach net [array names spine_reach] {
    set ys [lsort -real $spine_reach($net)]
    set half [expr {$spine_width($net) / 2.0}]
    set x $spine_x($net)
    rect metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.3}]
    tag metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $half}] [expr {[lindex $ys 0]}] $net
}

# Save and check

set output [file join $root build layout]
file mkdir $output
select top cell
set bounds [box values]
puts [format "column: %.2f x %.2f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]]

drc style drc(full)
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts "  $why: [llength $boxes] at [lindex $boxes 0]"
}
puts "column: DRC errors $errors"

cd $output
save column
gds write column.gds
quit -noprompt
