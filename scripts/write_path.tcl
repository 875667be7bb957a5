# Write path of every write on the saved columns, and WEN in every read
# usage: tclsh scripts/write_path.tcl [-foot NODE] VECTORS [FOLDER]
#   FOLDER (default $SIGNOFF_DIR) holds wen_waves.txt (time, v(xbogsel.xcore.wen))
#   and, with -foot, write_waves.txt (time, v(xbogsel.xcore.pch_b), then for
#   each saved column the footer gate, plate, sel, selb, bl, blb and the q and
#   qb of every written row). NODE is the footer's gate, a node inside each
#   column (xwrite_driver_foot) or a full name (xbogsel.xcore.boost_b).

source [file join [file dirname [info script]] vectors.tcl]

set foot ""
set arguments $argv
if {[lindex $arguments 0] eq "-foot"} {
    set foot [string tolower [lindex $arguments 1]]
    if {$foot eq ""} { vectors::fail "-foot needs a node name" }
    set arguments [lrange $arguments 2 end]
}
if {[llength $arguments] < 1 || [llength $arguments] > 2 || [string index [lindex $arguments 0] 0] eq "-"} {
    vectors::fail "usage: write_path.tcl \[-foot NODE\] VECTORS \[FOLDER\]"
}
set table [vectors::read [lindex $arguments 0]]
if {[llength $arguments] == 2} {
    set folder [lindex $arguments 1]
} else {
    set folder [file dirname [vectors::wave_path "" wen_waves.txt]]
}
set period [dict get $table period]
set vdd [vectors::supply]

# Footer off below 0.35 V on its gate, plate kicked once down 5% of the supply
set foot_level 0.35
set plate_share 0.05

proc ns {time} { return [format %.3f $time] }

# First crossing of a column of rows through a level in one direction, or ""
proc first_crossing {rows column level direction {after ""}} {
    foreach crossing [vectors::crossings $rows $column $level] {
        lassign $crossing at way
        if {$way eq $direction && ($after eq "" || $at > $after)} { return $at }
    }
    return ""
}

# A head start as words: "12.0 ps before" or "3.0 ps after"
proc signed {value unit ahead behind} {
    if {$value >= 0} { return [format "%.1f %s %s" $value $unit $ahead] }
    return [format "%.1f %s %s" [expr {-$value}] $unit $behind]
}

proc lowest {rows column} {
    set result ""
    foreach row $rows {
        set value [lindex $row $column]
        if {$result eq "" || $value < $result} { set result $value }
    }
    return $result
}

proc highest {rows column} {
    set result ""
    foreach row $rows {
        set value [lindex $row $column]
        if {$result eq "" || $value > $result} { set result $value }
    }
    return $result
}

# Worst of a figure so far: the smallest or the largest
proc keep {name value way} {
    upvar #0 worst worst
    if {![info exists worst($name)]
            || ($way eq "min" && $value < $worst($name))
            || ($way eq "max" && $value > $worst($name))} {
        set worst($name) $value
    }
}

# WEN in reads
set wen_path [file join $folder wen_waves.txt]
set wen_rows [vectors::read_waves $wen_path [list v(xbogsel.xcore.wen)]]
set reads 0
foreach cycle [dict get $table cycles] {
    if {[dict get $cycle op] ne "R"} continue
    set rise [dict get $cycle rise]
    set window [vectors::slice $wen_rows $rise [expr {$rise + $period}]]
    set percent [expr {100.0 * [highest $window 1] / $vdd}]
    puts [format "read of row %d at %.1f ns: WEN at most %.2f%% of the supply" \
        [dict get $cycle addr] $rise $percent]
    keep wen $percent max
    incr reads
}
if {$reads == 0} { vectors::fail "[lindex $arguments 0] has no read" }

# Write path
if {$foot ne ""} {
    set wave_path [file join $folder write_waves.txt]
    set header [vectors::wave_header $wave_path]
    set columns {}
    foreach name $header {
        if {[regexp {^v\(xbogsel\.xcore\.xcolumn([0-9]+)\.bl\)$} $name -> column]} { lappend columns $column }
    }
    if {[llength $columns] == 0} { vectors::fail "$wave_path holds no column's bitlines" }
    set columns [lsort -integer $columns]

    set writes {}
    set written {}
    foreach cycle [dict get $table cycles] {
        if {[dict get $cycle op] ne "W"} continue
        lappend writes $cycle
        lappend written [dict get $cycle addr]
    }
    if {[llength $writes] == 0} { vectors::fail "[lindex $arguments 0] has no write" }
    set written [lsort -integer -unique $written]

    # Column of each node in the rows read
    set names [list v(xbogsel.xcore.pch_b)]
    foreach column $columns {
        set prefix "v(xbogsel.xcore.xcolumn$column"
        set nodes($column,foot) [expr {[string first . $foot] >= 0 ? "v($foot)" : "$prefix.$foot)"}]
        foreach node {plate sel selb} { set nodes($column,$node) "$prefix.xwrite_driver_$node)" }
        foreach node {bl blb} { set nodes($column,$node) "$prefix.$node)" }
        foreach row $written {
            set nodes($column,q$row) "$prefix.q$row)"
            set nodes($column,qb$row) "$prefix.qb$row)"
        }
    }
    foreach key [lsort [array names nodes]] {
        if {$nodes($key) ni $names} { lappend names $nodes($key) }
    }
    foreach key [array names nodes] { set index($key) [expr {[lsearch -exact $names $nodes($key)] + 1}] }
    set rows [vectors::read_waves $wave_path $names]

    set unflipped 0
    foreach cycle $writes {
        set rise [dict get $cycle rise]
        set row [dict get $cycle addr]
        set window [vectors::slice $rows $rise [expr {$rise + $period}]]
        set where "the write of row $row at [ns $rise] ns"

        # PCH_B released for the access, then back at its end
        set released [first_crossing $window 1 [expr {$vdd / 2.0}] rise]
        if {$released eq ""} { vectors::fail "PCH_B does not rise in $where" }
        set precharge [first_crossing $window 1 [expr {$vdd / 2.0}] fall $released]
        if {$precharge eq ""} { vectors::fail "PCH_B does not fall after $where" }

        # The write ends as the precharge returns. Where the select lines are
        # still on, the footer then pulls the bitline down again, and that low
        # point is no Tran-NBL dip.
        set write [vectors::slice $window $rise $precharge]

        foreach column $columns {
            # Data 1 pulls BLB low, data 0 pulls BL low
            set data [expr {([dict get $cycle data] >> $column) & 1}]
            set driven [expr {$data ? "blb" : "bl"}]
            set place "column $column in $where"

            set off [first_crossing $window $index($column,foot) $foot_level fall]
            if {$off eq ""} { vectors::fail "the footer's gate does not fall through $foot_level V in $place" }

            # The kick is the plate's fall through half the supply. Its 5% point
            # is the last fall through 5% of the supply below the plate's level
            # at the cycle's start before that, so that a sag of the supply that
            # recovers before the kick is not taken for it.
            set plate_start [vectors::value_at $window $index($column,plate) $rise]
            set plate_level [expr {$plate_start - $plate_share * $vdd}]
            set half_fall [first_crossing $window $index($column,plate) [expr {$vdd / 2.0}] fall]
            if {$half_fall eq ""} { vectors::fail "the plate does not fall through half the supply in $place" }
            set kick ""
            foreach crossing [vectors::crossings $window $index($column,plate) $plate_level] {
                lassign $crossing at way
                if {$at > $half_fall} break
                if {$way eq "fall"} { set kick $at }
            }
            if {$kick eq ""} { vectors::fail "the plate does not fall 5% of the supply in $place" }

            # The cell's Q and QB cross towards the written data
            set difference {}
            foreach sample $window {
                lappend difference [list [lindex $sample 0] \
                    [expr {[lindex $sample $index($column,q$row)] - [lindex $sample $index($column,qb$row)]}]]
            }
            set trip [first_crossing $difference 1 0.0 [expr {$data ? "rise" : "fall"}]]

            set dip [expr {-1000.0 * [lowest $write $index($column,$driven)]}]
            set at_off [expr {1000.0 * [vectors::value_at $window $index($column,$driven) $off]}]
            set foot_lead [expr {1000.0 * ($kick - $off)}]
            set sel [expr {1000.0 * [vectors::value_at $window $index($column,sel) $precharge]}]
            set selb [expr {1000.0 * [vectors::value_at $window $index($column,selb) $precharge]}]

            # A cell that does not flip is the circuit's failure, not the
            # measure's: it is named, and the head start is then printed with no number
            # so that its row fails while the other rows of the run still count.
            if {$trip eq ""} {
                set trip_text "the cell does not flip"
                incr unflipped
            } else {
                set plate_lead [expr {1000.0 * ($trip - $kick)}]
                set trip_text "plate [signed $plate_lead ps before after] the trip"
                keep plate_lead $plate_lead min
            }

            puts [format "write of row %d at %.1f ns, column %d, data %d on %s: %s,\
                %.1f mV at footer off, footer off %s the plate's 5%% fall,\
                %s, SEL %.1f mV and SELB %.1f mV at PCH_B falling" \
                $row $rise $column $data [string toupper $driven] \
                [expr {$dip >= 0 ? [format "dip %.1f mV below ground" $dip] \
                    : [format "lowest %.1f mV above ground" [expr {-$dip}]]}] \
                $at_off [signed $foot_lead ps before after] $trip_text $sel $selb]
            keep dip_min $dip min
            keep dip_max $dip max
            keep at_off $at_off max
            keep foot_lead $foot_lead min
            keep select $sel max
            keep select $selb max
        }
    }

    puts [format "nbl_dip_min_mv = %.2f" $worst(dip_min)]
    puts [format "nbl_dip_max_mv = %.2f" $worst(dip_max)]
    puts [format "bl_at_foot_off_mv = %.2f" $worst(at_off)]
    puts [format "foot_lead_ps = %.2f" $worst(foot_lead)]
    if {$unflipped} {
        puts "$unflipped of the [expr {[llength $writes] * [llength $columns]}] cells written did not flip"
        puts "plate_trip_lead_ps = none"
    } else {
        puts [format "plate_trip_lead_ps = %.2f" $worst(plate_lead)]
    }
    puts [format "sel_at_precharge_mv = %.2f" $worst(select)]
}
puts [format "wen_read_pct = %.3f" $worst(wen)]
