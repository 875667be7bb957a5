# Checks the list of met rows against the pending list and the configurations
# usage: tclsh scripts/check_lists.tcl [MET PENDING [CONFIGS]]
# from the project's root (defaults signoff/met, signoff/pending, signoff).
# A row once met fails CI when missed, so none may stand on the pending list,
# where signoff would let its miss pass as open. Each problem is printed with
# its file and line, and any problem exits 1.

set usage "usage: check_lists.tcl \[MET PENDING \[CONFIGS\]\]"
switch [llength $argv] {
    0 { lassign {signoff/met signoff/pending signoff} met_path pending_path folder }
    2 { lassign $argv met_path pending_path; set folder signoff }
    3 { lassign $argv met_path pending_path folder }
    default { puts stderr $usage; exit 2 }
}

set problems {}
proc problem {text} { lappend ::problems $text }

proc finish {} {
    foreach text $::problems { puts "lists: $text" }
    puts "lists: [llength $::problems] problem(s), FAIL"
    exit 1
}

# Lines of a file, or "" with a problem where it can't be read. Carriage
# returns are kept: one hides a met line from a whole-line match.
proc lines_of {path} {
    if {![file isfile $path]} {
        problem "$path: missing or not a file"
        return ""
    }
    if {[catch {
        set handle [open $path r]
        fconfigure $handle -translation lf
        set text [read $handle]
        close $handle
    } message]} {
        problem "$path: cannot be read ($message)"
        return ""
    }
    return [split [string trimright $text "\n"] "\n"]
}

# Configurations: rows of [[spec]] tables in each file and its included files

proc toml_string {value} {
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $value -> text] || [regexp {^'([^']*)'\s*(#.*)?$} $value -> text]} {
        return [list 1 $text]
    }
    return [list 0 ""]
}

# Returns {name rows includes}; name is "" where the file sets none
proc read_toml {path} {
    set name ""
    set rows {}
    set includes {}
    set table ""
    set row_line 0
    set row_name ""
    set number 0
    foreach line [lines_of $path] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([^\]\s]+)\s*\]\]?\s*(#.*)?$} $line -> header]} {
            if {$table eq "spec" && $row_name eq ""} { problem "$path:$row_line: \[\[spec\]\] with no name" }
            set table $header
            if {$header eq "spec" && [string match {\[\[*} $line]} {
                set row_line $number
                set row_name ""
            }
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} continue
        if {$table eq "spec" && $key eq "name"} {
            lassign [toml_string $value] ok text
            if {!$ok || ![regexp {^\w+$} $text]} {
                problem "$path:$number: row name not read: $line"
            } else {
                set row_name $text
                lappend rows $text
            }
        } elseif {$table eq "" && $key eq "name"} {
            lassign [toml_string $value] ok text
            if {!$ok || [string first "\$" $text] >= 0} {
                problem "$path:$number: configuration name not read: $line"
            } else {
                set name $text
            }
        } elseif {$table eq "" && $key eq "include"} {
            # One string or a list of strings on this line
            set list [string trim [regsub {#[^"']*$} $value ""]]
            if {[regexp {^\[(.*)\]$} $list -> inner]} {
                set items [split $inner ","]
            } else {
                set items [list $list]
            }
            foreach item $items {
                set item [string trim $item]
                if {$item eq ""} continue
                lassign [toml_string $item] ok text
                if {!$ok || [string first "\$" $text] >= 0} {
                    problem "$path:$number: include not read: $line"
                } else {
                    lappend includes $text
                }
            }
        }
    }
    if {$table eq "spec" && $row_name eq "" && $row_line > 0} { problem "$path:$row_line: \[\[spec\]\] with no name" }
    return [list $name $rows $includes]
}

# Rows of a configuration with its included files; paths from the root
proc rows_of {path {seen {}}} {
    if {$path in $seen} {
        problem "$path: includes itself"
        return [list "" {}]
    }
    lassign [read_toml $path] name rows includes
    foreach include $includes {
        lassign [rows_of $include [list {*}$seen $path]] - more
        lappend rows {*}$more
    }
    return [list $name $rows]
}

# configs: NAME -> {FILE ROWS}, under its name and its file's stem
set configs [dict create]
set files [lsort [glob -nocomplain -types f -directory $folder *.toml]]
set files [lsearch -all -inline -not -glob $files *.limits.toml]
if {[llength $files] == 0} { problem "$folder: no configuration (*.toml)" }
foreach file $files {
    lassign [rows_of $file] name rows
    set stem [file rootname [file tail $file]]
    if {$name eq ""} { set name $stem }
    foreach key [lsort -unique [list $name $stem]] {
        dict set configs $key [list $file $rows]
    }
}

# Met list: NAME:spec:ROW and nothing else on a line
set met [dict create]
set number 0
foreach line [lines_of $met_path] {
    incr number
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {![regexp {^([A-Za-z0-9_.+-]+):spec:(\w+)$} $line -> name row]} {
        problem "$met_path:$number: not NAME:spec:ROW: [string map {\r \\r} $line]"
        continue
    }
    if {![dict exists $configs $name]} {
        problem "$met_path:$number: $line: no configuration $name in $folder"
        continue
    }
    lassign [dict get $configs $name] file rows
    if {$row ni $rows} {
        problem "$met_path:$number: $line: no row $row in $file or its included files"
        continue
    }
    dict set met $file:$row $line
}

# Rows never leave the list, so an empty one is a lost or truncated file
if {[dict size $met] == 0 && [file isfile $met_path]} { problem "$met_path: no met row" }

# Configurations that a pending NAME covers: NAME itself or NAME-VARIANT
proc covered {name} {
    set files {}
    dict for {key value} $::configs {
        if {$name eq $key || [string match "$key-*" $name]} { lappend files [lindex $value 0] }
    }
    return [lsort -unique $files]
}

# Pending list: KEY and a reason on each line, as signoff reads it
set keys [dict create]
set spec_rows 0
set number 0
foreach line [lines_of $pending_path] {
    incr number
    set where "$pending_path:$number"
    if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
    # An indented line is most often a reason wrapped from the line above;
    # signoff would read its first word as a key.
    if {[string is space [string index $line 0]]} {
        problem "$where: indented line, read as a key of its own: [string trim $line]"
        continue
    }
    if {[string first "\r" $line] >= 0} {
        problem "$where: carriage return in the line"
        continue
    }
    regexp {^(\S+)\s*(.*)$} $line -> key reason
    if {[llength [regexp -all -inline {\S+} $reason]] < 3} {
        problem "$where: $key has no reason of three words or more"
    }
    if {[dict exists $keys $key]} {
        problem "$where: $key stands twice (also line [dict get $keys $key]), and signoff keeps one reason"
    }
    dict set keys $key $number
    set parts [split $key ":"]
    set name [lindex $parts 0]
    set check [lindex $parts 1]
    if {![regexp {^[A-Za-z0-9_.+*/-]+$} $name] || ([llength $parts] > 1 && ![regexp {^[A-Za-z0-9_*-]+$} $check])} {
        problem "$where: key not read: $key"
        continue
    }
    if {$check ne "spec"} continue
    incr spec_rows
    if {[string first * $key] >= 0} {
        problem "$where: $key: a * stands for more than one row; name each row"
        continue
    }
    if {[llength $parts] == 2} {
        problem "$where: $key names no row; name each row as NAME:spec:ROW"
        continue
    }
    if {![regexp {^([A-Za-z0-9_.+-]+):spec:(\w+)$} $key -> name row]} {
        problem "$where: $key is not NAME:spec:ROW"
        continue
    }
    foreach file [covered $name] {
        if {[dict exists $met $file:$row]} {
            problem "$where: $key is met ([dict get $met $file:$row] on $met_path) and may not stand on the pending list"
        }
    }
}

if {[llength $problems] > 0} finish
puts "lists: [dict size $met] rows met, none of them pending; [dict size $keys] pending rows, $spec_rows of the specification, each naming one row"
