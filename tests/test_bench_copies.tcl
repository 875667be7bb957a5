# Tests that the write benches' trimmed copies of leaf devices keep the sizes
# of the leaves they stand for: the BOOST_B dummies of the plain write deck
# against the write driver, and each load column's WPH inverter and foot
# against the sense amplifier. A leaf resized without its copy fails here.
source [file join [file dirname [info script]] testing.tcl]

# W and L of a device of an xschem leaf, by its name
proc leaf_size {cell name} {
    set text [read_text [file join $::root cells $cell.sch]]
    if {![regexp "name=$name W=(\\S+) L=(\\S+)" $text -> w l]} { error "no $name in $cell.sch" }
    return [list $w $l]
}

# W and L of a device line of a bench deck, by its instance name
proc deck_size {deck name} {
    set text [read_text [file join $::root benches $deck]]
    if {![regexp -line "^$name \[^\\n\]*" $text line]} { error "no $name in $deck" }
    if {![regexp {\mW=(\S+)} $line -> w] || ![regexp {\mL=(\S+)} $line -> l]} { error "no W or L on $name in $deck" }
    return [list $w $l]
}

proc same {deck instance cell name} {
    lassign [deck_size $deck $instance] dw dl
    lassign [leaf_size $cell $name] lw ll
    expect {$dw == $lw && $dl == $ll} "$deck $instance is W=$dw L=$dl, $cell $name is W=$lw L=$ll"
}

test "the plain deck's BOOST_B dummies match the write driver" {
    foreach {instance name} {xmnfoot MNFOOT xmb1p MB1P xmb1n MB1N xmb2p MB2P xmb2n MB2N xcboost CBOOST} {
        same write_no_assist.sp $instance write_driver $name
    }
}

test "the load column's WPH inverter and foot match the sense amplifier" {
    foreach {instance name} {xmwenp MWENP xmwenn MWENN xminvf MINVF} {
        same assist_circuit.spice $instance sense_amp $name
    }
}

test "a size that differs is found" {
    expect {[catch {same write_no_assist.sp xmb1n write_driver MB2N}]} "MB1N (1.5 um) against MB2N (2 um) passed"
}

test "a device that is missing is found" {
    expect {[catch {deck_size write_no_assist.sp xnothing}]} "a missing instance gave a size"
    expect {[catch {leaf_size write_driver MNOTHING}]} "a missing leaf device gave a size"
}

exit [report]
