# Tran-NBL dip of the driven bitline in the writes of data 1 (BLB) and data 0 (BL)
# usage: tclsh scripts/nbl_dip.tcl LOW_MV HIGH_MV [ONE_WAVES ZERO_WAVES]
#   LOW_MV, HIGH_MV: the window of the dip. nbl_dip_mv is the side nearer an edge of it.
#   ONE_WAVES, ZERO_WAVES: time, v(vdd), v(wl0), v(xcolumn.bl), v(xcolumn.blb),
#   v(xcolumn.q0), v(xcolumn.qb0)
# Beside the peak, each write gives the driven bitline's depth below ground
# when the selected cell's nodes cross (trip), its highest level above ground
# from WL0 rising to the trip (0 where it stays at or below ground), and its
# time below -LOW_MV before WL0 falls. The plain names take the worse write.

source [file join [file dirname [info script]] vectors.tcl]

if {$argc != 2 && $argc != 4} { vectors::fail "usage: nbl_dip.tcl LOW_MV HIGH_MV \[ONE_WAVES ZERO_WAVES\]" }
lassign $argv low high
foreach bound [list $low $high] {
    if {![string is double -strict $bound]} { vectors::fail "bad window bound '$bound'" }
}
if {$low >= $high} { vectors::fail "the window $low to $high mV is empty" }
set one_path [vectors::wave_path [lindex $argv 2] assist_one.txt]
set zero_path [vectors::wave_path [lindex $argv 3] assist_zero.txt]

# Linear value of a column at time t (ns)
proc value_at {rows column t} {
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $t} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set v0 [lindex $previous $column]
            if {$t1 == $t0} { return [lindex $row $column] }
            return [expr {$v0 + ([lindex $row $column] - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $row
    }
    return [lindex $rows end $column]
}

# Figures of one write as a dict; data is 1 (BLB driven) or 0 (BL driven)
proc write_figures {path data low} {
    set rows [vectors::read_waves $path {v(vdd) v(wl0) v(xcolumn.bl) v(xcolumn.blb) v(xcolumn.q0) v(xcolumn.qb0)}]
    set line [expr {$data ? 4 : 3}]
    set sign [expr {$data ? 1.0 : -1.0}]
    set figures [dict create]

    # peak depth
    set lowest ""
    foreach row $rows {
        set value [lindex $row $line]
        if {$lowest eq "" || $value < $lowest} { set lowest $value }
    }
    if {$lowest < 0} { dict set figures dip [expr {-1000.0 * $lowest}] }

    # word-line edges at half the supply
    set half [expr {[lindex $rows end 1] / 2.0}]
    set rise ""
    set fall ""
    foreach crossing [vectors::crossings $rows 2 $half] {
        lassign $crossing at edge
        if {$edge eq "rise" && $rise eq ""} { set rise $at }
        if {$edge eq "fall" && $rise ne "" && $fall eq ""} { set fall $at }
    }
    if {$rise eq "" || $fall eq ""} { vectors::fail "$path: WL0 has no rise and fall" }

    # Trip: the first crossing of the cell's nodes towards the data after WL0 rises
    set split {}
    foreach row $rows {
        lappend split [list [lindex $row 0] [expr {$sign * ([lindex $row 5] - [lindex $row 6])}]]
    }
    if {[lindex $split 0 1] >= 0} { vectors::fail "$path: the selected cell did not start with Q = [expr {!$data}]" }
    set trip ""
    foreach crossing [vectors::crossings $split 1 0.0] {
        lassign $crossing at edge
        if {$edge eq "rise" && $at >= $rise} { set trip $at; break }
    }
    if {$trip ne ""} {
        dict set figures trip [expr {-1000.0 * [value_at $rows $line $trip]}]
        set highest [expr {max([value_at $rows $line $rise], [value_at $rows $line $trip])}]
        foreach row $rows {
            if {[lindex $row 0] > $rise && [lindex $row 0] < $trip} {
                set highest [expr {max($highest, [lindex $row $line])}]
            }
        }
        dict set figures rise [expr {1000.0 * max(0.0, $highest)}]
    }

    # Time below -LOW_MV up to WL0 falling, with interpolated crossings
    set level [expr {-$low / 1000.0}]
    set below 0.0
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set t0 [lindex $previous 0]
        set t1 [expr {min([lindex $row 0], $fall)}]
        if {$t1 > $t0} {
            set v0 [lindex $previous $line]
            set v1 [value_at [list $previous $row] $line $t1]
            if {$v0 < $level && $v1 < $level} {
                set below [expr {$below + $t1 - $t0}]
            } elseif {$v0 < $level || $v1 < $level} {
                set at [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                set below [expr {$below + ($v0 < $level ? $at - $t0 : $t1 - $at)}]
            }
        }
        if {[lindex $row 0] >= $fall} break
        set previous $row
    }
    dict set figures below [expr {1000.0 * $below}]
    return $figures
}

set writes [dict create blb [write_figures $one_path 1 $low] bl [write_figures $zero_path 0 $low]]

# peak
set worst ""
set least ""
set missing 0
dict for {side figures} $writes {
    if {![dict exists $figures dip]} {
        puts "the driven [string toupper $side] never went below ground"
        set missing 1
        continue
    }
    set depth [dict get $figures dip]
    puts [format "nbl_dip_%s_mv = %.2f" $side $depth]
    set margin [expr {min($depth - $low, $high - $depth)}]
    if {$least eq "" || $margin < $least} {
        set least $margin
        set worst $depth
    }
}
if {!$missing} { puts [format "nbl_dip_mv = %.2f" $worst] }

# at the trip
set shallowest ""
set highest ""
set tripped 1
dict for {side figures} $writes {
    if {![dict exists $figures trip]} {
        puts "the selected cell never tripped with [string toupper $side] driven"
        set tripped 0
        continue
    }
    puts [format "nbl_trip_%s_mv = %.2f" $side [dict get $figures trip]]
    puts [format "nbl_rise_%s_mv = %.2f" $side [dict get $figures rise]]
    if {$shallowest eq "" || [dict get $figures trip] < $shallowest} { set shallowest [dict get $figures trip] }
    if {$highest eq "" || [dict get $figures rise] > $highest} { set highest [dict get $figures rise] }
}
if {$tripped} {
    puts [format "nbl_trip_mv = %.2f" $shallowest]
    puts [format "nbl_rise_mv = %.2f" $highest]
}

# time below the low edge
set shortest ""
dict for {side figures} $writes {
    puts [format "nbl_below_%s_ps = %.1f" $side [dict get $figures below]]
    if {$shortest eq "" || [dict get $figures below] < $shortest} { set shortest [dict get $figures below] }
}
puts [format "nbl_below_ps = %.1f" $shortest]
