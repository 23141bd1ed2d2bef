#!/usr/bin/env tclsh
# Parallel finger merge of an extracted netlist

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# Read a SPICE number with an optional scale suffix
proc number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scale $suffix]}]
}

# Merge every MOS finger that shares drain, gate, source, body, model and length
proc merge {lines} {
    set groups [dict create]
    set output {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp -nocase {fet} [lindex $words 5]]} {
            lappend output [list line $line]
            continue
        }
        if {[llength $words] < 7} {
            error "short device line: $line"
        }
        lassign $words name drain gate source body model
        set values [dict create ad 0 as 0 pd 0 ps 0]
        foreach pair [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key text]} {
                error "unreadable parameter '$pair' in: $line"
            }
            dict set values [string tolower $key] [number $text]
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "no $key in: $line"
            }
        }
        if {[dict exists $values nf] || [dict exists $values m]} {
            error "finger count already given in: $line"
        }

        # Put the terminals in one order so a flipped finger joins its group
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            set swapped [dict create ad [dict get $values as] as [dict get $values ad] pd [dict get $values ps] ps [dict get $values pd]]
            set values [dict merge $values $swapped]
        }
        set key [list $model $drain $gate $source $body [format %.6g [dict get $values l]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create w 0 ad 0 as 0 pd 0 ps 0 nf 0]
            lappend output [list group $key]
        }
        set sum [dict get $groups $key]
        foreach field {w ad as pd ps} {
            dict set sum $field [expr {[dict get $sum $field] + [dict get $values $field]}]
        }
        dict incr sum nf
        dict set groups $key $sum
    }

    # Write the merged devices where their first finger stood
    set result {}
    set index 0
    foreach item $output {
        lassign $item kind body
        if {$kind eq "line"} {
            lappend result $body
            continue
        }
        lassign $body model drain gate source device_body length
        set sum [dict get $groups $body]
        lappend result [format "Xmerged%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
            $index $drain $gate $source $device_body $model \
            [dict get $sum ad] [dict get $sum pd] [dict get $sum as] [dict get $sum ps] \
            [dict get $sum w] $length [dict get $sum nf]]
        incr index
    }
    return $result
}

# Join continuation lines
proc logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        fail "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    }
    lassign $argv source target
    if {![file readable $source]} {
        fail "cannot read $source"
    }
    set handle [open $source r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.subckt\s} $text]} {
        fail "$source holds no subcircuit"
    }
    if {[catch {merge [logical_lines $text]} merged]} {
        fail $merged
    }
    set before [llength [regexp -all -inline -nocase -line {^x\S*\s+(?:\S+\s+){4}\S*fet\S*} $text]]
    set after [llength [lsearch -all -regexp $merged {^Xmerged}]]
    set handle [open $target w]
    puts $handle "* [file tail $source] with parallel MOS fingers merged by scripts/merge_fingers.tcl"
    puts $handle [join $merged "\n"]
    close $handle
    puts "merge_fingers: $before fingers into $after devices, $target"
}
