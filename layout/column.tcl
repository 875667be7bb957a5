# Bogsel column layout: 16 bitcells, precharge, write driver and sense amplifier

# Device order in each periphery leaf, left to right, in groups from the
# bottom up separated by |. Each group is an n row and a p row over the same
# x range, and each row takes its own devices from the list in turn. Sizes
# come from the leaf netlists, so a retuned device needs no change here.
# ptap and ntap:PORT are well taps, a trailing /m draws the device mirrored
# (drain left), and to:ROW:X starts that row's next device at least X um from
# the block's left edge (to:mim:X places the MIM there). Neighbours in a row
# that meet on the same net share their diffusion column.
set order(precharge) {MPBL MPEQ MPBLB/m ntap:VDDP}

# The MIMs are metal3 and metal4 only, so they sit over the rows, just right
# of the VDD strap, where their VNEG, PLATE and VSS taps are short.
set order(write_driver) {
    ptap MSN3/m MSBN3 MSN1/m MSN2/m to:n:5.28 MDN MSBN1/m MSBN2/m ptap
    ntap:VDDP MSP3/m MSBP3 MSP1/m MSP2 MDP MSBP1/m MSBP2
    |
    ptap MNBL/m MNBLB MNFOOT/m MB1N MB2N/m
    ntap:VDDP to:p:3.82 MB1P MB2P/m
    to:mim:2.8 CBOOST CVNEG
}

set order(sense_amp) {
    ptap MQ2N/m MQ1N MCLR/m MLOAD MRST1 MON/m MONB MSET1/m ptap to:n:9.4 MWENN/m MINVF
    ntap:VDD MQ2P/m MQ1P ntap:VDDP to:p:5.62 MOP/m MOPB to:p:9.4 MWENP/m ntap:VDDP
    |
    MRSTN/m to:n:2.98 MLN/m to:n:4.44 MLNB to:n:6.24 MSETN MTAIL ptap
    MRSTP/m to:p:2.08 MLP MISO/m MISOB MLPB/m MSETP ntap:VDDP
}

# Periphery blocks from the bottom up; the 16 bitcells sit above them
set stack {xsense_amp xwrite_driver xprecharge}

# Vertical straps on metal3. BL and BLB run straight over the bitcells'
# bitline contacts, with the periphery to their right. The supply straps keep
# 3 um from them, because Magic's sidewall coupling still counts at a few um
# and every fF on the driven bitline costs Tran-NBL dip.
set spine_x(BL) -0.7
set spine_x(VSS) -3.7
set spine_x(VDDP) -4.7
set spine_width(BL) 0.34
set spine_width(BLB) 0.34
set spine_width(VSS) 0.4
set spine_width(VDD) 0.4
set spine_width(VDDP) 0.6

# Column nets labelled besides the ports
set named_nets {BL BLB SA_OUT SA_OUTB}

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
        if {$entry eq "|"} {
            lappend items [dict create kind break row none]
            continue
        }
        if {[string match to:* $entry]} {
            lappend items [dict create kind mark row [lindex [split $entry :] 1] at [lindex [split $entry :] 2]]
            continue
        }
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

# Place the n row and the p row left to right, each on its own. Every metal1
# column in a row has its own x, unless two neighbouring devices share a
# diffusion column on the same net. Diffusions in a row keep 0.27 apart and
# n-wells on different supplies 1.27 apart. The MIM goes right of both rows
# unless the order places it.
proc place {items left} {
    foreach row {n p} {
        set last_column($row) [expr {$left - 0.45}]
        set last_right($row) [expr {$left - 0.415}]
        set previous($row) {}
    }
    set last_body ""
    set placed {}
    set mims {}
    foreach item $items {
        set kind [dict get $item kind]
        if {$kind eq "mim"} {
            lappend mims $item
            continue
        }
        set row [dict get $item row]
        if {$kind eq "mark" && $row eq "mim"} {
            set mim_at [expr {$left + [dict get $item at]}]
            continue
        }
        if {$kind eq "mark"} {
            set last_column($row) [expr {max($last_column($row), $left + [dict get $item at] - 0.45)}]
            set previous($row) {}
            continue
        }
        set span [lindex [dict get $item offsets] end]
        set before $previous($row)
        if {$kind eq "fet" && $before ne "" && [dict get $before kind] eq "fet"
                && [lindex [dict get $before nets] end] eq [lindex [dict get $item nets] 0]
                && [dict get $before body] eq [dict get $item body]} {
            set x [expr {[dict get $before x] + [lindex [dict get $before offsets] end]}]
        } else {
            set x [expr {$last_column($row) + 0.45}]
            set x [expr {max($x, $last_right($row) + 0.27 + 0.145)}]
            if {$row eq "p" && $last_body ne "" && [dict get $item body] ne $last_body} {
                set x [expr {max($x, $last_right(p) + 0.36 + 1.27 + 0.145)}]
            }
        }
        set x [snap $x]
        dict set item x $x
        set last_column($row) [expr {$x + $span}]
        set last_right($row) [expr {$x + $span + 0.145}]
        if {$row eq "p"} {set last_body [dict get $item body]}
        set previous($row) $item
        lappend placed $item
    }
    set last [expr {max($last_column(n), $last_column(p)) + 0.6}]
    if {[info exists mim_at]} {set last $mim_at}
    # The next MIM's top-plate island keeps 1.2 um from the bottom-plate
    # metal3 before it (capm.2b) and 1.34 um from its capm (capm.11)
    foreach item $mims {
        dict set item x $last
        lappend placed $item
        set last [expr {[lindex [mim_taps $item] 1] + 1.5}]
    }
    return $placed
}

# Left-edge channel assignment, one track per net, bottom track first. A net
# whose p-row column sits over an n-row column of another net must take a
# higher track than that net, or their metal1 columns would meet.
proc assign_tracks {spans below} {
    set waiting [lsort -real -index 1 $spans]
    set done {}
    set result {}
    set track 0
    while {[llength $waiting] > 0} {
        set end -1e9
        set left_over {}
        set taken {}
        foreach span $waiting {
            lassign $span net left right
            set ready [expr {$left > $end + 0.2}]
            if {$ready && [dict exists $below $net]} {
                foreach lower [dict get $below $net] {
                    if {[lsearch -exact $done $lower] < 0} {set ready 0}
                }
            }
            if {$ready} {
                dict set result $net $track
                lappend taken $net
                set end $right
            } else {
                lappend left_over $span
            }
        }
        if {[llength $taken] == 0} {
            set stuck [lmap span $left_over {lindex $span 0}]
            set pairs {}
            foreach net $stuck {
                if {[dict exists $below $net]} {
                    foreach lower [lsort -unique [dict get $below $net]] {
                        if {[lsearch -exact $stuck $lower] >= 0} {lappend pairs "$lower<$net"}
                    }
                }
            }
            error "no channel order: $pairs"
        }
        lappend done {*}$taken
        set waiting $left_over
        incr track
    }
    return [list $result $track]
}

# MIM geometry: top plate island on the left, next to the pull-downs, then
# capm at mx and the bottom plate strapped down on its right
proc mim_taps {item} {
    set island [dict get $item x]
    set mx [expr {$island + 0.6 + 1.34 + 0.05}]
    set side [dict get $item width]
    return [list $mx [expr {$mx + $side + 0.44}] [expr {$island + 0.3}]]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw one group of a block with its bottom at y0; return its top
proc draw_block {instance group y0} {
    global placed spine_x spine_reach strap_x strap_reach named_nets column_ports

    set items $placed($instance,$group)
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
                lappend stubs($row) [list $net [expr {[dict get $item x] + $offset}]]
            }
        }
    }

    # channel order from n and p columns closer than metal1 allows
    set below [dict create]
    set bridges {}
    foreach upper [expr {[info exists stubs(p)] ? $stubs(p) : {}}] {
        lassign $upper upper_net upper_x
        foreach lower [expr {[info exists stubs(n)] ? $stubs(n) : {}}] {
            lassign $lower lower_net lower_x
            if {abs($upper_x - $lower_x) >= 0.405} continue
            if {$upper_net ne $lower_net} {
                dict lappend below $upper_net $lower_net
            } elseif {abs($upper_x - $lower_x) > 0.001} {
                lappend bridges [list $upper_net [expr {min($upper_x, $lower_x)}] [expr {max($upper_x, $lower_x)}]]
            }
        }
    }
    foreach net [array names columns] {
        set xs $columns($net)
        if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
        if {[info exists strap_x($instance,$net)]} {lappend xs $strap_x($instance,$net)}
        set xs [lsort -real $xs]
        lappend spans [list $net [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
    }
    lassign [assign_tracks $spans $below] track_of tracks

    set n_top [expr {$y0 + 0.34 + $height(n)}]
    set first_track [expr {$n_top + 0.75}]
    set pitch 0.5
    set last_track [expr {$first_track + ($tracks - 1) * $pitch}]
    set p_bottom [expr {$last_track + 0.75}]
    set top [expr {$p_bottom + $height(p) + 0.18}]
    foreach span $spans {
        lassign $span net left right
        set y($net) [expr {$first_track + [dict get $track_of $net] * $pitch}]
    }

    # Two columns of one net that nearly line up meet on their track, so a
    # metal1 bridge there fills the gap that would break the spacing rule.
    foreach bridge $bridges {
        lassign $bridge net left right
        rect metal1 [expr {$left - 0.13}] [expr {$y($net) - 0.17}] [expr {$right + 0.13}] [expr {$y($net) + 0.17}]
    }

    # tracks
    foreach span $spans {
        lassign $span net left right
        rect metal2 $left [expr {$y($net) - 0.15}] $right [expr {$y($net) + 0.15}]
        if {[info exists strap_x($instance,$net)]} {
            via2_at $strap_x($instance,$net) $y($net)
            lappend strap_reach($instance,$net) $y($net)
        }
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

# Boost capacitor: metal3 bottom plate strapped down to its track on the
# right, top plate through metal4 to a metal3 island 1.34 um away (capm.11)
proc draw_mim {item my top_track bottom_track} {
    lassign [mim_taps $item] mx plate_x top_x
    set side [dict get $item width]
    set length [dict get $item length]
    rect metal3 [expr {$mx - 0.14}] [expr {$my - 0.14}] [expr {$mx + $side + 0.64}] [expr {$my + $length + 0.14}]
    rect mimcap $mx $my [expr {$mx + $side}] [expr {$my + $length}]
    rect mimcc [expr {$mx + 0.08}] [expr {$my + 0.08}] [expr {$mx + $side - 0.08}] [expr {$my + $length - 0.08}]
    rect metal4 [expr {$mx + 0.03}] [expr {$my + 0.03}] [expr {$mx + $side - 0.03}] [expr {$my + $length - 0.03}]

    rect metal3 [expr {$plate_x - 0.2}] [expr {min($my, $bottom_track - 0.2)}] [expr {$plate_x + 0.2}] [expr {max($my, $bottom_track + 0.2)}]
    via2_at $plate_x $bottom_track

    set middle [expr {$my + $length / 2.0}]
    rect metal4 [expr {$top_x - 0.3}] [expr {$middle - 0.3}] [expr {$mx + 0.1}] [expr {$middle + 0.3}]
    rect via3 [expr {$top_x - 0.16}] [expr {$middle - 0.16}] [expr {$top_x + 0.16}] [expr {$middle + 0.16}]
    rect metal3 [expr {$top_x - 0.3}] [expr {min($middle - 0.3, $top_track - 0.2)}] [expr {$top_x + 0.3}] [expr {max($middle + 0.3, $top_track + 0.2)}]
    via2_at $top_x $top_track
}

# Bitcell, drawn by hand for a short bitline. One n-diffusion strip holds
# BL, access, Q, pull-down, VSS, pull-down, QB, access, BLB; the p strip
# above it shares the two gate lines. Q crosses to its gate in li and QB in
# metal1, so the two never meet. Odd rows are mirrored so that word-line
# rows face each other and the n-wells of a pair merge.
proc bitcell_geometry {} {
    global devices
    foreach {name pair} {access {MAL MAR} pull_down {MNL MNR} pull_up {MPL MPR}} {
        lassign $devices(bitcell,[lindex $pair 0]) model nodes width length
        lassign $devices(bitcell,[lindex $pair 1]) - - other_width other_length
        if {$width != $other_width || $length != $other_length} {
            error "bitcell [lindex $pair 0] and [lindex $pair 1] differ; the drawn cell is symmetric"
        }
        set w($name) $width
        set l($name) $length
    }
    set cell [dict create]
    foreach name {access pull_down pull_up} {
        dict set cell w_$name $w($name)
        dict set cell l_$name $l($name)
    }
    set wl_x [expr {max(0.30, 0.14 + $l(access) / 2.0)}]
    set step_x [expr {$wl_x + $l(access) / 2.0 + 0.25}]
    set q_x [expr {$step_x + 0.125}]
    set gate_x [expr {$q_x + max(0.45, 0.14 + max($l(pull_down), $l(pull_up)) / 2.0)}]
    set vss_x [expr {$gate_x + max(0.25, 0.14 + max($l(pull_down), $l(pull_up)) / 2.0)}]
    set n_bottom 0.56
    set q_wire_y [expr {$n_bottom + $w(pull_down) + 0.275}]
    set qb_wire_y [expr {$q_wire_y + 0.35}]
    set p_bottom [expr {$qb_wire_y + 0.32}]
    set rail_y [expr {max($n_bottom + $w(pull_down) - 0.17, $n_bottom + $w(access) / 2.0 + 0.45)}]
    if {$rail_y + 0.17 > $n_bottom + $w(pull_down)} {
        error "bitcell pull-down of W=$w(pull_down) is too narrow for the VSS via"
    }
    dict set cell wl_x $wl_x
    dict set cell step_x $step_x
    dict set cell q_x $q_x
    dict set cell gate_x $gate_x
    dict set cell vss_x $vss_x
    dict set cell blb_x [expr {2 * $vss_x}]
    dict set cell n_bottom $n_bottom
    dict set cell q_wire_y $q_wire_y
    dict set cell qb_wire_y $qb_wire_y
    dict set cell p_bottom $p_bottom
    dict set cell rail_y $rail_y
    dict set cell height [expr {$p_bottom + $w(pull_up) + 0.24}]
    return $cell
}

# Paint in cell coordinates: x from the BL contact, y up from the word-line
# edge, or down from the top for a mirrored row
proc local {layer x1 y1 x2 y2} {
    global origin_x origin_y cell_height flip
    if {$flip} {
        set y1 [expr {$cell_height - $y1}]
        set y2 [expr {$cell_height - $y2}]
    }
    rect $layer [expr {$origin_x + min($x1, $x2)}] [expr {$origin_y + min($y1, $y2)}] \
        [expr {$origin_x + max($x1, $x2)}] [expr {$origin_y + max($y1, $y2)}]
}

proc local_tag {layer x1 y1 x2 y2 text} {
    global origin_x origin_y cell_height flip
    if {$flip} {
        set y1 [expr {$cell_height - $y1}]
        set y2 [expr {$cell_height - $y2}]
    }
    tag $layer [expr {$origin_x + min($x1, $x2)}] [expr {$origin_y + min($y1, $y2)}] \
        [expr {$origin_x + max($x1, $x2)}] [expr {$origin_y + max($y1, $y2)}] $text
}

proc local_y {y} {
    global origin_y cell_height flip
    if {$flip} {set y [expr {$cell_height - $y}]}
    return [expr {$origin_y + $y}]
}

# Contact column with li, and mcon where metal1 lands on it
proc local_contact {type x bottom top {metal 0}} {
    local $type [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    if {$metal} {local mcon [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top}
    local locali [expr {$x - 0.085}] [expr {$bottom - 0.08}] [expr {$x + 0.085}] [expr {$top + 0.08}]
}

proc local_poly_contact {x y} {
    local poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    local locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    local pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc local_via {x y} {
    local metal1 [expr {$x - 0.145}] [expr {$y - 0.21}] [expr {$x + 0.145}] [expr {$y + 0.21}]
    local via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw_bitcell {cell instance x0 y0 mirrored} {
    global origin_x origin_y cell_height flip nets_of cell_of ports spine_x spine_reach
    set origin_x $x0
    set origin_y $y0
    set cell_height [dict get $cell height]
    set flip $mirrored
    dict with cell {}
    foreach formal $ports($cell_of($instance)) actual $nets_of($instance) {
        set net($formal) $actual
    }
    set qb_x [expr {$blb_x - $q_x}]
    set gate_right [expr {$blb_x - $gate_x}]
    set wl_right [expr {$blb_x - $wl_x}]
    set n_access_top [expr {$n_bottom + $w_access}]
    set n_top [expr {$n_bottom + $w_pull_down}]
    set p_top [expr {$p_bottom + $w_pull_up}]

    # n strip: access width at the ends, pull-down width in the middle
    local ndiff -0.145 $n_bottom [expr {$blb_x + 0.145}] $n_access_top
    local ndiff $step_x $n_bottom [expr {$blb_x - $step_x}] $n_top
    local_contact ndc 0 [expr {$n_bottom + 0.06}] [expr {$n_access_top - 0.06}] 1
    local_contact ndc $blb_x [expr {$n_bottom + 0.06}] [expr {$n_access_top - 0.06}] 1
    foreach x [list $q_x $vss_x $qb_x] metal {0 1 0} {
        local_contact ndc $x [expr {$n_bottom + 0.06}] [expr {$n_top - 0.06}] $metal
    }

    # p strip and n-well tap
    local pdiff [expr {$q_x - 0.145}] $p_bottom [expr {$qb_x + 0.145}] $p_top
    foreach x [list $q_x $vss_x $qb_x] metal {0 1 0} {
        local_contact pdc $x [expr {$p_bottom + 0.06}] [expr {$p_top - 0.06}] $metal
    }
    set tap_x [expr {$qb_x + 0.145 + 0.27 + 0.215}]
    local nsd [expr {$tap_x - 0.215}] $p_bottom [expr {$tap_x + 0.215}] $p_top
    local_contact nsc $tap_x [expr {$p_bottom + 0.06}] [expr {$p_top - 0.06}] 1
    local nwell [expr {$q_x - 0.145 - 0.18}] [expr {$p_bottom - 0.18}] [expr {$tap_x + 0.215 + 0.18}] $cell_height

    # gate lines
    foreach x [list $gate_x $gate_right] {
        local poly [expr {$x - $l_pull_down / 2.0}] [expr {$n_bottom - 0.13}] [expr {$x + $l_pull_down / 2.0}] $p_bottom
        local poly [expr {$x - $l_pull_up / 2.0}] [expr {$p_bottom - 0.1}] [expr {$x + $l_pull_up / 2.0}] [expr {$p_top + 0.13}]
    }

    # word line: two access gates joined in metal1 below the strip
    foreach x [list $wl_x $wl_right] {
        local poly [expr {$x - $l_access / 2.0}] 0.28 [expr {$x + $l_access / 2.0}] [expr {$n_access_top + 0.13}]
        local_poly_contact $x 0.28
        local mcon [expr {$x - 0.085}] 0.195 [expr {$x + 0.085}] 0.365
    }
    local metal1 [expr {$wl_x - 0.145}] 0.165 [expr {$wl_right + 0.145}] 0.395
    local_tag metal1 [expr {$wl_x - 0.145}] 0.165 [expr {$wl_x + 0.145}] 0.395 $net(WL)

    # Q in li to the right gate line, QB in metal1 to the left one
    local locali [expr {$q_x - 0.085}] [expr {$n_bottom - 0.02}] [expr {$q_x + 0.085}] [expr {$p_top + 0.02}]
    local locali [expr {$qb_x - 0.085}] [expr {$n_bottom - 0.02}] [expr {$qb_x + 0.085}] [expr {$p_top + 0.02}]
    local locali [expr {$q_x - 0.085}] [expr {$q_wire_y - 0.085}] [expr {$gate_right + 0.085}] [expr {$q_wire_y + 0.085}]
    local_poly_contact $gate_right $q_wire_y
    local_poly_contact $gate_x $qb_wire_y
    local mcon [expr {$gate_x - 0.085}] [expr {$qb_wire_y - 0.085}] [expr {$gate_x + 0.085}] [expr {$qb_wire_y + 0.085}]
    local mcon [expr {$qb_x - 0.085}] [expr {$qb_wire_y - 0.085}] [expr {$qb_x + 0.085}] [expr {$qb_wire_y + 0.085}]
    local metal1 [expr {$gate_x - 0.145}] [expr {$qb_wire_y - 0.145}] [expr {$qb_x + 0.145}] [expr {$qb_wire_y + 0.145}]
    local_tag metal1 [expr {$qb_x - 0.145}] [expr {$qb_wire_y - 0.145}] [expr {$qb_x + 0.145}] [expr {$qb_wire_y + 0.145}] $net(QB)
    set q_label_y [expr {$n_bottom + $w_pull_down / 2.0}]
    local mcon [expr {$q_x - 0.085}] [expr {$q_label_y - 0.085}] [expr {$q_x + 0.085}] [expr {$q_label_y + 0.085}]
    local metal1 [expr {$q_x - 0.145}] [expr {$q_label_y - 0.16}] [expr {$q_x + 0.145}] [expr {$q_label_y + 0.16}]
    local_tag metal1 [expr {$q_x - 0.145}] [expr {$q_label_y - 0.16}] [expr {$q_x + 0.145}] [expr {$q_label_y + 0.16}] $net(Q)

    # bitlines up to their straps
    set bitline_y [expr {$n_bottom + $w_access / 2.0}]
    foreach x [list 0 $blb_x] name {BL BLB} {
        local metal1 [expr {$x - 0.145}] [expr {$bitline_y - 0.19}] [expr {$x + 0.145}] [expr {$bitline_y + 0.19}]
        local via1 [expr {$x - 0.13}] [expr {$bitline_y - 0.13}] [expr {$x + 0.13}] [expr {$bitline_y + 0.13}]
        local metal2 [expr {$x - 0.2}] [expr {$bitline_y - 0.16}] [expr {$x + 0.2}] [expr {$bitline_y + 0.16}]
        local via2 [expr {$x - 0.14}] [expr {$bitline_y - 0.14}] [expr {$x + 0.14}] [expr {$bitline_y + 0.14}]
        lappend spine_reach($net($name)) [local_y $bitline_y]
    }

    # VSS: pull-down sources and a substrate tap on a metal2 rail to the left
    local metal1 [expr {$vss_x - 0.13}] $n_bottom [expr {$vss_x + 0.13}] $n_top
    local via1 [expr {$vss_x - 0.13}] [expr {$rail_y - 0.13}] [expr {$vss_x + 0.13}] [expr {$rail_y + 0.13}]
    set ptap_x -0.6
    local psd [expr {$ptap_x - 0.145}] [expr {$rail_y - 0.32}] [expr {$ptap_x + 0.145}] [expr {$rail_y + 0.32}]
    local psc [expr {$ptap_x - 0.085}] [expr {$rail_y - 0.085}] [expr {$ptap_x + 0.085}] [expr {$rail_y + 0.085}]
    local mcon [expr {$ptap_x - 0.085}] [expr {$rail_y - 0.085}] [expr {$ptap_x + 0.085}] [expr {$rail_y + 0.085}]
    local locali [expr {$ptap_x - 0.085}] [expr {$rail_y - 0.165}] [expr {$ptap_x + 0.085}] [expr {$rail_y + 0.165}]
    local_via $ptap_x $rail_y
    set rail_left [expr {$spine_x($net(VSS)) - $origin_x}]
    local metal2 [expr {$rail_left - 0.2}] [expr {$rail_y - 0.15}] [expr {$vss_x + 0.2}] [expr {$rail_y + 0.15}]
    local via2 [expr {$rail_left - 0.14}] [expr {$rail_y - 0.14}] [expr {$rail_left + 0.14}] [expr {$rail_y + 0.14}]
    lappend spine_reach($net(VSS)) [local_y $rail_y]

    # VDD: pull-up sources and the n-well tap on a metal2 rail to the right
    set supply_y [expr {$p_bottom + $w_pull_up / 2.0}]
    local_via $vss_x $supply_y
    local_via $tap_x $supply_y
    set rail_right [expr {$spine_x($net(VDD)) - $origin_x}]
    local metal2 [expr {$vss_x - 0.2}] [expr {$supply_y - 0.15}] [expr {$rail_right + 0.2}] [expr {$supply_y + 0.15}]
    local via2 [expr {$rail_right - 0.14}] [expr {$supply_y - 0.14}] [expr {$rail_right + 0.14}] [expr {$supply_y + 0.14}]
    lappend spine_reach($net(VDD)) [local_y $supply_y]
}

# Metal3 straps join the groups of one block. Each strap goes near the mean
# of its net's columns, 0.7 um from other straps and clear of the supply and
# bitline straps and of the MIM, which share metal3.
proc place_straps {instance count} {
    global placed spine_x strap_x
    set blocked {}
    foreach net [array names spine_x] {
        lappend blocked [list [expr {$spine_x($net) - 0.75}] [expr {$spine_x($net) + 0.75}]]
    }
    set candidates {}
    for {set group 0} {$group < $count} {incr group} {
        foreach item $placed($instance,$group) {
            if {[dict get $item kind] eq "mim"} {
                lassign [mim_taps $item] mx plate_x top_x
                lappend blocked [list [expr {[dict get $item x] - 0.5}] [expr {$mx + [dict get $item width] + 1.55}]]
                foreach net [dict get $item nets] {lappend xs($net) $mx}
                foreach net [dict get $item nets] {lappend groups_of($net) $group}
                continue
            }
            foreach net [dict get $item nets] offset [dict get $item offsets] {
                lappend xs($net) [expr {[dict get $item x] + $offset}]
                lappend groups_of($net) $group
            }
        }
    }
    foreach net [array names groups_of] {
        if {[info exists spine_x($net)] || [llength [lsort -unique $groups_of($net)]] < 2} continue
        set sum 0.0
        foreach x $xs($net) {set sum [expr {$sum + $x}]}
        lappend candidates [list $net [expr {$sum / [llength $xs($net)]}]]
    }
    set taken {}
    foreach candidate [lsort -real -index 1 $candidates] {
        lassign $candidate net wanted
        for {set step 0} {$step < 400} {incr step} {
            set x [snap [expr {$wanted + (($step % 2) ? 1 : -1) * ($step / 2) * 0.05}]]
            set free 1
            foreach range $blocked {
                if {$x > [lindex $range 0] && $x < [lindex $range 1]} {set free 0}
            }
            foreach other $taken {
                if {abs($x - $other) < 0.7} {set free 0}
            }
            if {$free} break
        }
        if {!$free} {error "$instance: no room for the $net strap"}
        set strap_x($instance,$net) $x
        lappend taken $x
    }
}

# Build

drc off
load column -silent
select top cell
erase

set cell [bitcell_geometry]
set spine_x(BLB) [snap [expr {$spine_x(BL) + [dict get $cell blb_x]}]]
set spine_x(VDD) [snap [expr {$spine_x(BLB) + 3.0}]]
set left [expr {$spine_x(BLB) + 0.7}]
foreach instance $stack {
    set groups($instance) 0
    set items {}
    foreach item [concat [items_of $instance] [list [dict create kind break]]] {
        if {[dict get $item kind] ne "break"} {
            lappend items $item
            continue
        }
        set placed($instance,$groups($instance)) [place $items $left]
        incr groups($instance)
        set items {}
    }
    place_straps $instance $groups($instance)
}

set y 0.0
foreach instance $stack {
    for {set group 0} {$group < $groups($instance)} {incr group} {
        set y [draw_block $instance $group $y]
    }
}
foreach key [array names strap_reach] {
    set ys [lsort -real $strap_reach($key)]
    set x $strap_x($key)
    rect metal3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.2}]
}
set y [expr {$y + 0.3}]
for {set row 0} {$row < 16} {incr row} {
    draw_bitcell $cell xcell$row $spine_x(BL) $y [expr {$row % 2}]
    set y [expr {$y + [dict get $cell height]}]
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
    puts "  $why: [llength $boxes] at [lmap v [lindex $boxes 0] {expr {$v * 0.005}}]"
}
puts "column: DRC errors $errors"

cd $output
save column
gds write column.gds
quit -noprompt
