#!/usr/bin/env tclsh
# Calibration logic benches

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Pick the run folder
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# Compile a testbench with the logic
proc compile {name} {
    global root folder
    set binary [file join $folder $name.vvp]
    file delete -force $binary
    puts "logic: compiling $name"
    set command [list iverilog -g2012 -Wall -s $name -o $binary \
        [file join $root bench logic $name.sv] [file join $root rtl cal_sar.sv]]
    set failed [catch {exec {*}$command 2>@1} output]
    if {$output ne ""} {
        puts $output
    }
    if {$failed || ![file exists $binary]} {
        fail "$name did not compile"
    }
    return $binary
}

# Run a testbench and keep back its figure
# Any other "name = value" line would reach signoff as a figure, so it fails the run.
proc run {name binary figure} {
    puts "logic: running $name"
    flush stdout
    if {[catch {open |[list vvp -n $binary 2>@1] r} pipe]} {
        fail "$name did not start: $pipe"
    }
    set values {}
    set stray {}
    while {[gets $pipe line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$} $line -> key value]} {
            if {$key eq $figure} {
                lappend values [string trim $value]
            } else {
                lappend stray $line
                puts "$name: unexpected figure line: [string map {= :} $line]"
            }
        } else {
            puts $line
        }
        flush stdout
    }
    if {[catch {close $pipe} message]} {
        fail "$name failed: $message"
    }
    if {[llength $stray] > 0} {
        fail "$name printed [llength $stray] figure lines besides $figure"
    }
    if {[llength $values] != 1} {
        fail "$name printed $figure [llength $values] times instead of once"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        fail "$name printed $figure as '$value', not a count"
    }
    return [scan $value %d]
}

# Build both, then run them
set bench [compile cal_sar_tb]
set reset [compile cal_sar_reset_tb]
set failures [run cal_sar_tb $bench failures]
set unknowns [run cal_sar_reset_tb $reset reset_unknowns]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
