# Every kit standard cell that a netlist or bench names must be listed to be
# simulated as its layout extracts
# usage: tclsh scripts/kit_cells.tcl CELLS.toml FILE...

proc fail {message} {
    puts stderr "kit_cells: $message"
    exit 1
}

if {$argc < 2} { fail "usage: kit_cells.tcl CELLS.toml FILE..." }

proc read_text {path} {
    if {![file isfile $path] || [catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# Cell tables of the list, each with its name, schematic and parasitics
set listed [dict create]
set name ""
set number 0
proc close_cell {} {
    global listed name fields path start
    if {$name eq ""} return
    if {![dict exists $fields schematic] || [dict get $fields schematic] ne ""} {
        fail "$path:$start: $name keeps a schematic; it must be schematic = \"\""
    }
    if {![dict exists $fields parasitics] || [dict get $fields parasitics] ne "c"} {
        fail "$path:$start: $name is not parasitics = \"c\""
    }
    if {[dict exists $listed $name]} { fail "$path:$start: $name is listed twice" }
    dict set listed $name $start
    set name ""
}

set path [lindex $argv 0]
set inside 0
foreach line [split [read_text $path] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {$line eq {[[cell]]}} {
        close_cell
        set inside 1
        set fields [dict create]
        set start $number
        continue
    }
    if {[string index $line 0] eq "\["} { fail "$path:$number: only \[\[cell\]\] tables belong here: $line" }
    if {!$inside} { fail "$path:$number: a key outside a \[\[cell\]\] table: $line" }
    if {![regexp {^(name|schematic|parasitics)\s*=\s*"([^"]*)"$} $line -> key value]} {
        fail "$path:$number: line not read: $line"
    }
    if {$key eq "name"} {
        if {![regexp {^sky130_fd_sc_hd__[a-z0-9_]+$} $value]} { fail "$path:$number: not a sky130_fd_sc_hd cell: $value" }
        set name $value
    }
    dict set fields $key $value
}
close_cell
if {[dict size $listed] == 0} { fail "$path lists no cell" }

# Cells named by the files
set named [dict create]
foreach file [lrange $argv 1 end] {
    foreach cell [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} [string tolower [read_text $file]]] {
        dict lappend named $cell $file
    }
}
if {[dict size $named] == 0} { fail "the files name no sky130_fd_sc_hd cell" }

set missing {}
foreach cell [lsort [dict keys $named]] {
    if {![dict exists $listed $cell]} {
        lappend missing "$cell (in [join [lsort -unique [dict get $named $cell]] {, }])"
    }
}
if {[llength $missing] > 0} { fail "not listed in $path: [join $missing {; }]" }
puts "kit_cells: [dict size $named] cells named, each listed as its extracted layout"
