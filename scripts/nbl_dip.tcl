# Tran-NBL dip of the driven bitline in the writes of data 1 (BLB) and data 0 (BL)
# usage: tclsh scripts/nbl_dip.tcl LOW_MV HIGH_MV [ONE_WAVES ZERO_WAVES]
#   LOW_MV, HIGH_MV: the window of the dip. nbl_dip_mv is the side nearer an edge of it.
#   ONE_WAVES, ZERO_WAVES: time, v(xcolumn.bl), v(xcolumn.blb)

source [file join [file dirname [info script]] vectors.tcl]

if {$argc != 2 && $argc != 4} { vectors::fail "usage: nbl_dip.tcl LOW_MV HIGH_MV \[ONE_WAVES ZERO_WAVES\]" }
lassign $argv low high
foreach bound [list $low $high] {
    if {![string is double -strict $bound]} { vectors::fail "bad window bound '$bound'" }
}
if {$low >= $high} { vectors::fail "the window $low to $high mV is empty" }
set one_path [vectors::wave_path [lindex $argv 2] assist_one.txt]
set zero_path [vectors::wave_path [lindex $argv 3] assist_zero.txt]

# Depth below ground in mV of one bitline, or "" where it never goes below
proc dip {path column} {
    set lowest ""
    foreach row [vectors::read_waves $path [list v(xcolumn.bl) v(xcolumn.blb)]] {
        set value [lindex $row $column]
        if {$lowest eq "" || $value < $lowest} { set lowest $value }
    }
    if {$lowest >= 0} { return "" }
    return [expr {-1000.0 * $lowest}]
}

set dips [dict create blb [dip $one_path 2] bl [dip $zero_path 1]]
set worst ""
set least ""
set missing 0
dict for {side depth} $dips {
    if {$depth eq ""} {
        puts "the driven [string toupper $side] never went below ground"
        set missing 1
        continue
    }
    puts [format "nbl_dip_%s_mv = %.2f" $side $depth]
    set margin [expr {min($depth - $low, $high - $depth)}]
    if {$least eq "" || $margin < $least} {
        set least $margin
        set worst $depth
    }
}
if {!$missing} { puts [format "nbl_dip_mv = %.2f" $worst] }
