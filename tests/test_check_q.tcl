source [file join [file dirname [info script]] testing.tcl]

set vectors [file join $root tests cases q_basic.vec]
set env(SIGNOFF_VDD) 1.8

# Synthetic Q: word a5a5 from t1 on and ffff from t2 on, bits in stuck held at
# 0, and bits named in late (bit and time) reaching a5a5 at their own time
proc waves {path t1 t2 {stuck {}} {stop 40.0} {late {}}} {
    set handle [open $path w]
    set names "time v(clk)"
    for {set bit 0} {$bit < 16} {incr bit} { append names " v(q$bit)" }
    puts $handle $names
    for {set step 0} {$step <= int($stop * 10)} {incr step} {
        set t [expr {$step / 10.0}]
        set phase [expr {fmod($t - 5.0 + 100.0, 10.0)}]
        set clock [expr {$phase < 5.0 ? 1.8 : 0.0}]
        if {$t < 5.0} { set clock 0.0 }
        set line [format "%.4e %.4e" [expr {$t * 1e-9}] $clock]
        for {set bit 0} {$bit < 16} {incr bit} {
            set first [expr {[dict exists $late $bit] ? [dict get $late $bit] : $t1}]
            set word [expr {$t >= $t2 ? 0xffff : ($t >= $first ? 0xa5a5 : 0)}]
            set value [expr {(($word >> $bit) & 1) ? 1.8 : 0.0}]
            if {$bit in $stuck} { set value 0.0 }
            append line [format " %.4e" $value]
        }
        puts $handle $line
    }
    close $handle
}

set folder [scratch]

test "reads a clean run as zero errors" {
    waves $folder/clean.txt 17.0 28.0
    lassign [run_script scripts/check_q.tcl $vectors $folder/clean.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output bit_errors] == 0} "bit_errors in $output"
    expect {[figure $output reads] == 2} "reads in $output"
}

test "access time is the slower read, second read slow" {
    lassign [run_script scripts/check_q.tcl $vectors $folder/clean.txt] code output
    set access [figure $output t_access_ns]
    expect {$access ne "" && abs($access - 3.0) < 0.05} "t_access_ns $access, want 3.0"
}

test "access time is the slower read, first read slow" {
    waves $folder/first_slow.txt 19.0 26.0
    lassign [run_script scripts/check_q.tcl $vectors $folder/first_slow.txt] code output
    set access [figure $output t_access_ns]
    expect {$access ne "" && abs($access - 4.0) < 0.05} "t_access_ns $access, want 4.0"
}

test "counts two stuck bits as two errors" {
    waves $folder/stuck.txt 17.0 28.0 {1 3}
    lassign [run_script scripts/check_q.tcl $vectors $folder/stuck.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output bit_errors] == 2} "bit_errors in $output"
}

test "a late word counts as errors" {
    waves $folder/late.txt 17.0 35.0
    lassign [run_script scripts/check_q.tcl $vectors $folder/late.txt] code output
    expect {[figure $output bit_errors] == 8} "bit_errors in $output"
    expect {[figure $output t_access_ns] eq ""} "t_access_ns printed in $output"
}

test "one bit after the strobe gives an error and no access time" {
    waves $folder/one_late.txt 17.0 27.0 {} 40.0 {0 24.8}
    lassign [run_script scripts/check_q.tcl $vectors $folder/one_late.txt] code output
    expect {$code == 0} "exit $code: $output"
    expect {[figure $output bit_errors] == 1} "bit_errors in $output"
    expect {[figure $output t_access_ns] eq ""} "t_access_ns printed in $output"
}

test "one bit just before the strobe sets the access time" {
    waves $folder/one_slow.txt 17.0 27.0 {} 40.0 {0 24.2}
    lassign [run_script scripts/check_q.tcl $vectors $folder/one_slow.txt] code output
    expect {[figure $output bit_errors] == 0} "bit_errors in $output"
    set access [figure $output t_access_ns]
    expect {$access ne "" && abs($access - 9.2) < 0.05} "t_access_ns $access, want 9.2"
}

test "a missing waveform file fails" {
    lassign [run_script scripts/check_q.tcl $vectors $folder/none.txt] code output
    expect {$code != 0} "exit 0 on a missing file"
}

test "a garbled number fails" {
    set handle [open $folder/clean.txt r]; set text [read $handle]; close $handle
    write_file $folder/garbled.txt [regsub {1\.8000e\+00} $text {1.8x}]
    lassign [run_script scripts/check_q.tcl $vectors $folder/garbled.txt] code output
    expect {$code != 0} "exit 0 on a garbled file"
}

test "a missing Q column fails" {
    set handle [open $folder/clean.txt r]; set text [read $handle]; close $handle
    write_file $folder/column.txt [regsub {v\(q15\)} $text {v(x15)}]
    lassign [run_script scripts/check_q.tcl $vectors $folder/column.txt] code output
    expect {$code != 0} "exit 0 without q15"
}

test "a run that ends before the last strobe fails" {
    waves $folder/short.txt 17.0 28.0 {} 30.0
    lassign [run_script scripts/check_q.tcl $vectors $folder/short.txt] code output
    expect {$code != 0} "exit 0 on a short run"
}

test "a read of a word never written fails" {
    write_file $folder/unwritten.vec "period 10\ncycle R 0 1 0 5 0000\n"
    lassign [run_script scripts/check_q.tcl $folder/unwritten.vec $folder/clean.txt] code output
    expect {$code != 0} "exit 0 on a read of an unwritten word"
}

test "a write cycle with CE low fails" {
    write_file $folder/bad.vec "period 10\ncycle W 0 0 1 5 0000\n"
    lassign [run_script scripts/check_q.tcl $folder/bad.vec $folder/clean.txt] code output
    expect {$code != 0} "exit 0 on an inconsistent cycle"
}

test "no supply given fails" {
    unset ::env(SIGNOFF_VDD)
    lassign [run_script scripts/check_q.tcl $vectors $folder/clean.txt] code output
    set ::env(SIGNOFF_VDD) 1.8
    expect {$code != 0} "exit 0 without SIGNOFF_VDD"
}

file delete -force $folder
exit [report]
