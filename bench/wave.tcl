# Waveform files written by ngspice wrdata

namespace eval wave {}

# Read rows of numbers, each with the given number of columns
proc wave::read_rows {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number: expected $columns numbers, found '[string trim $line]'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 3} {
        error "$path: only [llength $rows] rows"
    }
    return $rows
}

# Read a two-column waveform whose first column rises
proc wave::read_wave {path} {
    set rows [wave::read_rows $path 2]
    set last -Inf
    set number 0
    foreach row $rows {
        incr number
        set time [lindex $row 0]
        if {$time < $last} {
            error "$path row $number: time runs backwards"
        }
        set last $time
    }
    return $rows
}

# Read "name value" lines into a dict
proc wave::read_info {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set info [dict create]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $handle
            error "$path: cannot read '$line'"
        }
        dict set info [lindex $line 0] [lindex $line 1]
    }
    close $handle
    return $info
}
