source [file join [file dirname [info script]] testing.tcl]

# A run folder with one post.log for each sample; a sample is a list of
# written_one written_zero flip_one flip_zero, "" leaving a figure out
proc run_folder {folder samples} {
    file delete -force $folder
    set index 1
    foreach sample $samples {
        lassign $sample one zero flip_one flip_zero
        set directory [file join $folder spec assisted fs_cold_sample_$index]
        file mkdir $directory
        set text ""
        if {$one ne ""} { append text "written_one = $one\n" }
        if {$zero ne ""} { append text "written_zero = $zero\n" }
        if {$flip_one ne ""} { append text "flip_one_ns = $flip_one\n" }
        if {$flip_zero ne ""} { append text "flip_zero_ns = $flip_zero\n" }
        if {$one ne "" && $zero ne ""} { append text "written = [expr {min($one, $zero)}]\n" }
        write_file [file join $directory post.log] $text
        incr index
    }
}

proc near {output name value} {
    set got [figure $output $name]
    expect {$got ne "" && abs($got - $value) < 0.0001} "$name is '$got', want $value"
}

set folder [scratch]

test "slowest flip of each polarity, first sample slowest for data 1" {
    run_folder $folder/a {{1 1 1.95 1.82} {1 1 1.80 1.90} {1 1 1.84 1.85}}
    lassign [run_script scripts/write_margin.tcl $folder/a 3] code output
    expect {$code == 0} "exit $code: $output"
    near $output samples 3
    near $output written_samples 3
    near $output flip_one_slowest_ns 1.95
    near $output flip_zero_slowest_ns 1.90
    near $output flip_slowest_ns 1.95
}

test "slowest flip of each polarity, last sample slowest for data 0" {
    run_folder $folder/b {{1 1 1.80 1.82} {1 1 1.84 1.85} {1 1 1.83 2.05}}
    lassign [run_script scripts/write_margin.tcl $folder/b 3] code output
    near $output flip_one_slowest_ns 1.84
    near $output flip_zero_slowest_ns 2.05
    near $output flip_slowest_ns 2.05
}

test "a sample that misses one polarity is not written" {
    run_folder $folder/c {{1 1 1.80 1.82} {1 0 1.84 ""} {1 1 1.83 1.86}}
    lassign [run_script scripts/write_margin.tcl $folder/c 3] code output
    near $output samples 3
    near $output written_samples 2
    near $output flip_zero_slowest_ns 1.86
}

test "an empty folder fails" {
    file mkdir $folder/empty
    lassign [run_script scripts/write_margin.tcl $folder/empty 3] code output
    expect {$code != 0} "exit 0 with no samples"
}

test "a missing sample fails" {
    lassign [run_script scripts/write_margin.tcl $folder/a 4] code output
    expect {$code != 0} "exit 0 with three samples of four"
}

test "a log without its counts fails" {
    run_folder $folder/d {{1 1 1.80 1.82} {"" 1 1.84 1.85}}
    lassign [run_script scripts/write_margin.tcl $folder/d 2] code output
    expect {$code != 0} "exit 0 with a count missing"
}

test "a garbled flip time fails" {
    run_folder $folder/e {{1 1 1.80 1.8x2}}
    lassign [run_script scripts/write_margin.tcl $folder/e 1] code output
    expect {$code != 0} "exit 0 on a garbled flip time"
}

file delete -force $folder
exit [report]
