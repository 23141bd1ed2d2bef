#!/usr/bin/env tclsh
# Worst output reflection from port impedance files

source [file join [file dirname [info script]] wave.tcl]

namespace eval s22 {}

# Return |S22| in dB for an impedance against the 50 ohm reference
proc s22::db {real imaginary {reference 50.0}} {
    set numeratorRe [expr {$real - $reference}]
    set denominatorRe [expr {$real + $reference}]
    set magnitude [expr {hypot($numeratorRe, $imaginary) / hypot($denominatorRe, $imaginary)}]
    if {$magnitude <= 0} {
        return -Inf
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Return the worst (largest) |S22| in dB and its frequency over the band
proc s22::worst {rows low high} {
    set worst ""
    set where ""
    foreach row $rows {
        lassign $row frequency real imaginary
        if {$frequency < $low * 0.999 || $frequency > $high * 1.001} {
            continue
        }
        set value [s22::db $real $imaginary]
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set where $frequency
        }
    }
    if {$worst eq ""} {
        error "no point between [format %g $low] and [format %g $high] Hz"
    }
    return [list $worst $where]
}

proc s22::main {arguments} {
    set low 10e6
    set high 1e9
    set total s22_db
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --band {set arguments [lassign $arguments low high]}
            --total {set arguments [lassign $arguments total]}
            default {lappend files $word}
        }
    }
    if {[llength $files] == 0} {
        error "usage: s22.tcl ?--band LOW HIGH? ?--total NAME? STATE=FILE ..."
    }
    set overall ""
    foreach item $files {
        if {![regexp {^(\w+)=(.+)$} $item -> state path]} {
            error "expected STATE=FILE, found '$item'"
        }
        lassign [s22::worst [wave::read_rows $path 3] $low $high] value frequency
        puts "s22_${state}_db = [format %.3f $value]"
        puts "s22_${state}_mhz = [format %.1f [expr {$frequency / 1e6}]]"
        if {$overall eq "" || $value > $overall} {
            set overall $value
        }
    }
    puts "$total = [format %.3f $overall]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {s22::main $argv} message]} {
        puts stderr "s22.tcl: $message"
        exit 1
    }
}
