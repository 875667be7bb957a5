# Datasheet plots from the run folders of a signoff run
# usage: tclsh scripts/plots.tcl SPEC_DIR OUT_DIR
#   SPEC_DIR: the spec folder of a signoff run of signoff/bogsel.toml

if {$argc != 2} {
    puts stderr "usage: plots.tcl SPEC_DIR OUT_DIR"
    exit 1
}
lassign $argv spec out
file mkdir $out

proc need {path} {
    if {![file readable $path]} {
        puts stderr "error: no file $path"
        exit 1
    }
    return $path
}

proc gnuplot {commands} {
    set pipe [open "|gnuplot" w]
    puts $pipe $commands
    if {[catch {close $pipe} message]} {
        puts stderr "error: gnuplot: $message"
        exit 1
    }
}

set terminal "set terminal pngcairo size 720,420 font 'DejaVu Sans,10' noenhanced"

# read at ss: row 15 after row 0, CLK at 55 ns
set path [need [file join $spec read ss path_waves.txt]]
gnuplot "
$terminal
set output '[file join $out read_ss.png]'
set title 'Read of row 15 after row 0 at ss (1.62 V, -40 C), extracted column'
set xlabel 'time after CLK (ns)'
set ylabel 'V'
set key outside right
set grid
set xrange \[-0.5:5\]
plot '$path' skip 1 using (\$1*1e9-55):2 with lines title 'CLK', \\
     '' skip 1 using (\$1*1e9-55):5 with lines title 'WL15', \\
     '' skip 1 using (\$1*1e9-55):9 with lines title 'BL', \\
     '' skip 1 using (\$1*1e9-55):10 with lines title 'BLB', \\
     '' skip 1 using (\$1*1e9-55):6 with lines title 'SAE', \\
     '' skip 1 using (\$1*1e9-55):8 with lines title 'Q0'
"

# Tran-NBL dip of the driven bitline, data 1 (BLB driven), at the corners of
# the least and the most dip
proc column_of {path name} {
    set handle [open $path r]
    set header [string tolower [regexp -all -inline {\S+} [gets $handle]]]
    close $handle
    set index [lsearch -exact $header $name]
    if {$index < 0} {
        puts stderr "error: no column $name in $path"
        exit 1
    }
    return [expr {$index + 1}]
}
set low [need [file join $spec assist ff assist_one.txt]]
set high [need [file join $spec assist ss assist_one.txt]]
set low_blb [column_of $low v(xcolumn.blb)]
set high_blb [column_of $high v(xcolumn.blb)]
gnuplot "
$terminal
set output '[file join $out nbl_dip.png]'
set title 'Driven bitline (BLB) in a write of data 1, extracted column'
set xlabel 'time (ns)'
set ylabel 'mV'
set key bottom right
set grid
set xrange \[1:4.5\]
set yrange \[-300:400\]
plot '$low' skip 1 using (\$1*1e9):(\$$low_blb*1000) with lines title 'ff, 1.98 V', \\
     '$high' skip 1 using (\$1*1e9):(\$$high_blb*1000) with lines title 'ss, 1.62 V', \\
     -80 with lines dashtype 2 lc rgb 'gray' title '80 mV', \\
     -250 with lines dashtype 2 lc rgb 'black' title '250 mV'
"

# wake-up at ss from a collapsed rail, PD at the worst phase, then the reads
set wake [need [file join $spec wake ss wake_waves.txt]]
gnuplot "
$terminal
set output '[file join $out wake_ss.png]'
set title 'Wake-up at ss from a collapsed rail'
set xlabel 'time (ns)'
set ylabel 'V'
set key outside right
set grid
set xrange \[15:70\]
plot '$wake' skip 1 using (\$1*1e9):2 with lines title 'PD', \\
     '' skip 1 using (\$1*1e9):19 with lines title 'VDDP', \\
     '' skip 1 using (\$1*1e9):22 with lines title 'VDDP_OK', \\
     '' skip 1 using (\$1*1e9):20 with lines title 'CLK', \\
     '' skip 1 using (\$1*1e9):21 with lines title 'READY', \\
     '' skip 1 using (\$1*1e9):3 with lines title 'Q0'
"

# butterfly at 1.62 V: one mismatch sample at tt
set sample [lindex [lsort [glob -nocomplain -directory [file join $spec snm] tt_vdd_1.62_sample_1]] 0]
if {$sample eq ""} {
    puts stderr "error: no snm run at tt in $spec"
    exit 1
}
set left [need [file join $sample snm_left.txt]]
set right [need [file join $sample snm_right.txt]]
gnuplot "
set terminal pngcairo size 480,480 font 'DejaVu Sans,10' noenhanced
set output '[file join $out butterfly_tt.png]'
set title 'Read butterfly at tt, 1.62 V, mismatch sample 1'
set xlabel 'Q (V)'
set ylabel 'QB (V)'
set size square
set grid
set xrange \[0:1.62\]
set yrange \[0:1.62\]
plot '$right' skip 1 using 1:2 with lines title 'QB against Q (right half-cell)', \\
     '$left' skip 1 using 2:1 with lines title 'Q against QB (left half-cell)'
"

puts "plots written to $out"
