source [file join [file dirname [info script]] testing.tcl]

set env(SIGNOFF_VDD) 1.8

# Trials as the deck writes them: pairs of split in mV and 1 or 0 for the read
proc trials {path pairs} {
    set text "split_mv q_sa_v\n"
    foreach {split bit} $pairs {
        append text [format "%s %s\n" $split [expr {$bit ? "1.79981" : "3.2104E-06"}]]
    }
    write_file $path $text
}

# A bisection that closes on +7.5 mV, the order the deck tries them in
set positive {-64 0 64 1 0 0 32 1 16 1 8 1 4 0 6 0 7 0}
set negative {-64 0 64 1 0 1 -32 0 -16 0 -8 0 -4 1 -6 1 -7 1}

set folder [scratch]

test "offset of a bisection towards a positive split" {
    trials $folder/positive.txt $positive
    lassign [run_script scripts/offset.tcl $folder/positive.txt] code output
    expect {$code == 0} "exit $code: $output"
    set offset [figure $output offset_mv]
    expect {abs($offset - 7.5) < 0.01} "offset_mv $offset, want 7.5"
}

test "offset of a bisection towards a negative split" {
    trials $folder/negative.txt $negative
    lassign [run_script scripts/offset.tcl $folder/negative.txt] code output
    expect {$code == 0} "exit $code: $output"
    set offset [figure $output offset_mv]
    expect {abs($offset + 7.5) < 0.01} "offset_mv $offset, want -7.5"
}

test "trials in reverse order give the same offset" {
    set reversed {}
    foreach {split bit} $positive { set reversed [linsert $reversed 0 $split $bit] }
    trials $folder/reversed.txt $reversed
    lassign [run_script scripts/offset.tcl $folder/reversed.txt] code output
    set offset [figure $output offset_mv]
    expect {abs($offset - 7.5) < 0.01} "offset_mv $offset, want 7.5"
}

test "the tightest bracket wins over a wider one in either order" {
    trials $folder/first.txt {-2.5 0 12 1 -1.5 0 -0.5 1}
    trials $folder/last.txt {-0.5 1 -1.5 0 12 1 -2.5 0}
    foreach name {first last} {
        lassign [run_script scripts/offset.tcl $folder/$name.txt] code output
        set offset [figure $output offset_mv]
        expect {abs($offset + 1.0) < 0.01} "$name: offset_mv $offset, want -1"
    }
}

test "a missing file fails" {
    lassign [run_script scripts/offset.tcl $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled level fails" {
    trials $folder/garbled.txt $positive
    set handle [open $folder/garbled.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {1\.79981} $text {1.7x981}]
    lassign [run_script scripts/offset.tcl $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled level"
}

test "a file without its header fails" {
    trials $folder/headless.txt $positive
    set handle [open $folder/headless.txt r]; set text [read $handle]; close $handle
    write_file $folder/headless.txt [join [lrange [split $text \n] 1 end] \n]
    lassign [run_script scripts/offset.tcl $folder/headless.txt] code output
    expect {$code != 0} "exit 0 without a header"
}

test "an unresolved latch fails" {
    write_file $folder/metastable.txt "split_mv q_sa_v\n-64 0\n64 1.8\n0 0.93\n"
    lassign [run_script scripts/offset.tcl $folder/metastable.txt] code output
    expect {$code != 0} "exit 0 with Q_SA at mid-rail"
}

test "an offset beyond the searched range fails" {
    trials $folder/high.txt {-64 1 64 1 0 1 -32 1}
    lassign [run_script scripts/offset.tcl $folder/high.txt] code output
    expect {$code != 0} "exit 0 with every trial read 1"
}

test "a decision that is not monotonic fails" {
    trials $folder/crossed.txt {-64 0 64 1 0 1 5 0 2 1 3 1}
    lassign [run_script scripts/offset.tcl $folder/crossed.txt] code output
    expect {$code != 0} "exit 0 with a 0 above a 1"
}

test "a bracket wider than 2 mV fails" {
    trials $folder/wide.txt {-64 0 64 1}
    lassign [run_script scripts/offset.tcl $folder/wide.txt] code output
    expect {$code != 0} "exit 0 with only the ends tried"
}

test "a run without its supply fails" {
    unset ::env(SIGNOFF_VDD)
    lassign [run_script scripts/offset.tcl $folder/positive.txt] code output
    set ::env(SIGNOFF_VDD) 1.8
    expect {$code != 0} "exit 0 without SIGNOFF_VDD"
}

file delete -force $folder
exit [report]
