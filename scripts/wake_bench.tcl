# Wake bench at one corner: the rail's t_R on the block, then the whole macro waking at the worst phase
# usage: tclsh scripts/wake_bench.tcl   (run by signoff, once for each corner)

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] model_decks.tcl]
source [file join [file dirname [info script]] vectors.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { model::fail "$name is not set" }
}
set root [file normalize [pwd]]
set run $env(SIGNOFF_DIR)
set netlist_cells [decks::subckts [decks::read_text $env(SIGNOFF_NETLIST)]]

# VDDP_OK is placed this long after the CLK falling edge that it just misses, ns
set ok_after_edge 1.0

# Deck lines with the run's header and cells, written into a folder of the run
proc assemble {folder lines} {
    global env netlist_cells
    file mkdir $folder
    set text "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    set body [lrange $lines 1 end]
    decks::require_kit_cells $body $netlist_cells
    append text [join $body \n]\n
    decks::write_text [file join $folder run.sp] $text
    decks::write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
}

proc block {name deck figures} {
    global root run netlist_cells
    set folder [file join $run $name]
    assemble $folder [decks::expand [file join $root $deck] $root $netlist_cells]
    return [model::figures [decks::simulate $folder] $figures]
}

# t_R and inrush on the core, and the detector's trip points
set rail [block rail benches/wake_rail.sp {t_r_ns vddp_ok_pct droop_mv inrush_ma}]
set trip [block threshold benches/wake_threshold.sp {trip_rise_pct trip_fall_pct}]
set t_r [dict get $rail t_r_ns]
if {$t_r <= 0} { model::fail "t_R is $t_r ns" }

# Cycle table with the collapsed-rail PD time of this corner
set vector_text [decks::read_text [file join $root benches wake.vec]]
set table [vectors::read [file join $root benches wake.vec]]
set period [dict get $table period]
if {![dict exists $table marks collapse]} { model::fail "wake.vec has no collapse mark" }
set pd_at [expr {$period / 2.0 + $ok_after_edge - $t_r}]

# PD must change inside the cycle's own half periods, before the next cycle's
# inputs. A short t_R aims at the falling edge a cycle earlier, and one just
# over the target sets VDDP_OK a little closer to the edge.
set latest [expr {$period / 2.0 - 0.2}]
if {$pd_at > $latest} {
    if {$pd_at - $period > 0.1 - $period / 2.0} {
        set pd_at [expr {$pd_at - $period}]
    } else {
        set pd_at $latest
    }
}
set lines {}
set marked 0
foreach line [split $vector_text \n] {
    if {[regexp {^\s*mark\s+collapse\s*$} $line]} { set marked 1 }
    if {$marked && [regexp {^\s*cycle\s} $line]} {
        set words [regexp -all -inline {\S+} $line]
        set line [join [lrange $words 0 6]]
        append line [format " %.4f" $pd_at]
        set marked 0
    }
    lappend lines $line
}
set run_vectors [file join $run wake.vec]
decks::write_text $run_vectors [join $lines \n]
set stimulus [file join $run wake_stimulus.spice]
if {[catch {exec tclsh [file join $root scripts gen_stimulus.tcl] $run_vectors $stimulus} text]} {
    model::fail "gen_stimulus.tcl: $text"
}
set table [vectors::read $run_vectors]
set cycles [dict get $table cycles]
set t_collapse [dict get $table marks collapse]

# The word that the first read of each wake-up of a cycle table gives, judged
# until another word is read; "-" where the wake-up reads nothing
proc wake_words {table} {
    array set memory [dict get $table presets]
    set cycles [dict get $table cycles]
    set words {}
    set previous_pd 1
    set count [llength $cycles]
    for {set index 0} {$index < $count} {incr index} {
        set cycle [lindex $cycles $index]
        if {[dict get $cycle op] eq "W"} { set memory([dict get $cycle addr]) [dict get $cycle data] }
        set pd [dict get $cycle pd]
        if {$previous_pd && !$pd} {
            set word -
            for {set next $index} {$next < $count && ![dict get [lindex $cycles $next] pd]} {incr next} {
                set request [lindex $cycles $next]
                if {![dict get $request ce] || [dict get $request we]} continue
                set addr [dict get $request addr]
                if {![info exists memory($addr)]} { model::fail "a wake-up reads word $addr, which holds nothing known" }
                set word [format %04x $memory($addr)]
                for {set later [expr {$next + 1}]} {$later < $count} {incr later} {
                    set other [lindex $cycles $later]
                    if {[dict get $other pd]} break
                    if {[dict get $other ce] && [dict get $other addr] != $addr} {
                        append word [format @%.4f [dict get $other rise]]
                        break
                    }
                }
                break
            }
            lappend words $word
        }
        set previous_pd $pd
    }
    return [join $words ,]
}

# Whole macro from the state of a long power-down. The controller's sleep
# flip-flop and the gate that drives HDR_B are preset through their own nodes,
# because a flip-flop left at 0 would open the header before the first edge.
set controller [decks::read_text [file join $root build netlist bogsel_ctrl.spice]]
if {![regexp -line {^(\S+)\s.*\sSLEEP\s+(sky130_fd_sc_hd__\S+)\s*$} $controller -> sleep_cell sleep_kind]} {
    model::fail "no flip-flop drives SLEEP in the controller netlist"
}
if {$sleep_kind ne "sky130_fd_sc_hd__dfxtp_1"} { model::fail "SLEEP comes from $sleep_kind, not dfxtp_1" }
if {![regexp -line {^\S+\s+(\S+)\s.*\sHDR_B\s+sky130_fd_sc_hd__\S*inv\S*\s*$} $controller -> hdr_input]} {
    model::fail "no inverter drives HDR_B in the controller netlist"
}
set sleep_cell [string tolower $sleep_cell]
set macro {}
foreach line [split [decks::read_text [file join $root benches wake.sp]] \n] {
    if {[regexp -nocase {^\s*\.include\s+wake_stimulus\.spice} $line]} {
        lappend macro ".include $stimulus"
        continue
    }
    if {[regexp -nocase {^\s*\.include\s+harness\.spice} $line]} {
        lappend macro {*}[lrange [decks::expand [file join $root benches harness.spice] $root $netlist_cells] 1 end]
        continue
    }
    lappend macro $line
}
set end [lsearch -regexp $macro {^\s*\.control}]

set preset [list \
    "* sleep state of the controller" \
    ".ic v(xbogsel.SLEEP)={vdd} v(xbogsel.xctrl.$sleep_cell.a_891_413)={vdd}" \
    "+ v(xbogsel.xctrl.$sleep_cell.a_1059_315)=0 v(xbogsel.xctrl.[string tolower $hdr_input])=0"]
set macro [linsert $macro $end {*}$preset]
set folder [file join $run macro]
assemble $folder $macro
decks::simulate $folder
set waves [file join $folder wake_waves.txt]
file copy -force $waves [file join $run wake_waves.txt]

# VDDP_OK of the collapsed-rail event against the falling edge after PD
set rows [vectors::read_waves $waves {v(clk) v(xbogsel.vddp_ok)}]
set threshold [vectors::threshold]
set pd_fall [expr {$t_collapse + $pd_at}]
set t_ok ""
foreach crossing [vectors::crossings $rows 2 $threshold] {
    lassign $crossing at direction
    if {$direction eq "rise" && $at > $pd_fall} { set t_ok $at; break }
}
if {$t_ok eq ""} { model::fail "VDDP_OK never rises after the collapsed rail" }
set edge ""
foreach crossing [vectors::crossings $rows 1 $threshold] {
    lassign $crossing at direction
    if {$at >= $t_ok} break
    if {$direction eq "fall"} { set edge $at }
}
if {$edge eq ""} { model::fail "no CLK falling edge before VDDP_OK" }
set ok_after [expr {$t_ok - $edge}]
if {$ok_after > 3.0} {
    model::fail [format "VDDP_OK rises %.3f ns after the falling edge, far from the worst phase" $ok_after]
}

# 1 us power-downs from an ordinary power-on, with the step free to grow while
# CLK is stopped
set held_folder [file join $run held]
assemble $held_folder [decks::expand [file join $root benches wake_held.sp] $root $netlist_cells]
decks::simulate $held_folder
set held_table [vectors::read [file join $root benches wake_held.vec]]

# First reads and READY of both runs, and every read of the collapsed-rail run
set outputs {}
foreach {table path} [list $table $waves $held_table [file join $held_folder wake_waves.txt]] {
    if {[catch {exec tclsh [file join $root scripts wake.tcl] [wake_words $table] $path} text]} {
        model::fail "wake.tcl: $text"
    }
    lappend outputs $text
}
if {[catch {exec tclsh [file join $root scripts check_q.tcl] $run_vectors $waves} reads]} {
    model::fail "check_q.tcl: $reads"
}
set read_figures [model::figures $reads {bit_errors reads}]
set wake_errors 0
set ready_errors 0
set worst ""
foreach text $outputs {
    puts [join [lsearch -all -inline [split $text \n] {event at *}] \n]
    set figures [model::figures $text {wake_errors ready_errors}]
    incr wake_errors [dict get $figures wake_errors]
    incr ready_errors [dict get $figures ready_errors]
    if {[dict exists $figures t_wake_ns]} {
        set wake [dict get $figures t_wake_ns]
        if {$worst eq "" || $wake > $worst} { set worst $wake }
    }
}

puts "wake_errors = $wake_errors"
puts "ready_errors = $ready_errors"
if {$wake_errors == 0 && $worst ne ""} { puts "t_wake_ns = $worst" }
puts "vddp_at_pd_v = [dict get [model::figures [lindex $outputs 0] vddp_at_pd_v] vddp_at_pd_v]"
puts "bit_errors = [dict get $read_figures bit_errors]"
puts "reads = [dict get $read_figures reads]"
foreach name {t_r_ns vddp_ok_pct droop_mv inrush_ma} { puts "$name = [dict get $rail $name]" }
foreach name {trip_rise_pct trip_fall_pct} { puts "$name = [dict get $trip $name]" }
puts [format "pd_after_rise_ns = %.4f" $pd_at]
puts [format "ok_after_edge_ns = %.4f" $ok_after]
