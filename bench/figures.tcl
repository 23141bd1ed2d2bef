# Figures printed by ngspice

namespace eval figures {}

# Read "name = number" lines into a list of name, value pairs in order
# A line that names a figure but carries no number is an error, because a
# failed measure leaves exactly that behind.
proc figures::parse {text} {
    set pairs {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "figure $name has no number: '$value'"
        }
        lappend pairs $name $value
    }
    return $pairs
}

# Return the values of one figure in order
proc figures::values {pairs name} {
    set found {}
    foreach {key value} $pairs {
        if {$key eq $name} {
            lappend found $value
        }
    }
    return $found
}

# Return the one value of a figure, failing when it is missing or repeated
proc figures::one {pairs name} {
    set found [figures::values $pairs $name]
    if {[llength $found] != 1} {
        error "figure $name printed [llength $found] times, expected once"
    }
    return [lindex $found 0]
}

# Return the lowest and highest of a list of numbers
proc figures::span {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to compare"
    }
    set sorted [lsort -real $numbers]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}
