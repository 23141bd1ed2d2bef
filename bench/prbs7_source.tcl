#!/usr/bin/env tclsh
# PRBS7 data source writer

source [file join [file dirname [info script]] prbs.tcl]

set output [lindex $argv 0]
if {$output eq ""} {
    puts stderr "usage: prbs7_source.tcl OUTPUT"
    exit 2
}

set settling 20
set bits [prbs::stream $settling]

# Write one PWL corner pair for every change of the data
set points [list "0 0"]
set level 0
for {set index 0} {$index < [llength $bits]} {incr index} {
    set bit [lindex $bits $index]
    if {$bit != $level} {
        set start "{tdata+$index*tbit}"
        set end "{tdata+$index*tbit+tedge}"
        lappend points "$start [expr {$level ? {{vdd}} : 0}]" "$end [expr {$bit ? {{vdd}} : 0}]"
        set level $bit
    }
}

set handle [open $output w]
puts $handle "* PRBS7 data source, written by bench/prbs7_source.tcl; do not edit"
puts $handle "* $settling settling bits, then one period of 127 bits from tdata, edges of tedge"
puts $handle "vdin dinsrc 0 pwl("
foreach point $points {
    puts $handle "+ $point"
}
puts $handle "+ )"
close $handle
puts "prbs7_source: wrote [llength $points] points to $output"
