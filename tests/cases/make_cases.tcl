#!/usr/bin/env tclsh
# Test case writer for the edge and S22 scripts

source [file join [file dirname [info script]] .. .. bench prbs.tcl]

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: make_cases.tcl FOLDER"
    exit 2
}
file mkdir $folder

proc write_file {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts "make_cases: wrote $path"
}

# Level of a chain of RC steps, each starting from the level reached so far
proc rc_value {steps time {start 0.0}} {
    set value $start
    foreach step $steps {
        lassign $step when target tau
        if {$time < $when} {
            break
        }
        set value [expr {$target + ($value - $target) * exp(-($time - $when) / $tau)}]
    }
    return $value
}

# Same, but each step starts from the settled previous level
proc rc_settled {steps time} {
    set value 0.0
    set previous 0.0
    foreach step $steps {
        lassign $step when target tau
        if {$time < $when} {
            break
        }
        set value [expr {$target + ($previous - $target) * exp(-($time - $when) / $tau)}]
        set previous $target
    }
    return $value
}

# Sample RC steps every 5 ps up to stop picoseconds
proc settled_wave {steps stop} {
    set lines {}
    for {set picosecond 0} {$picosecond <= $stop} {incr picosecond 5} {
        set time [expr {$picosecond * 1e-12}]
        lappend lines [format "%.6e %.9f" $time [rc_settled $steps $time]]
    }
    return $lines
}

# Write an info file
write_file [file join $folder edges_info.txt] {"tbit 1e-9" "tstart 0" "settling 0"}

# RC rise of 100 ps and fall of 50 ps, each settled
write_file [file join $folder rc_rise100_fall50.txt] \
    [settled_wave {{1e-9 1.0 100e-12} {4e-9 0.0 50e-12}} 7000]

# Two rises of unequal tau, in both orders
write_file [file join $folder rc_rises_100_150.txt] \
    [settled_wave {{1e-9 1.0 100e-12} {4e-9 0.0 60e-12} {7e-9 1.0 150e-12} {10e-9 0.0 60e-12}} 13000]
write_file [file join $folder rc_rises_150_100.txt] \
    [settled_wave {{1e-9 1.0 150e-12} {4e-9 0.0 60e-12} {7e-9 1.0 100e-12} {10e-9 0.0 60e-12}} 13000]

# Two falls of unequal tau, in both orders
write_file [file join $folder rc_falls_40_90.txt] \
    [settled_wave {{1e-9 1.0 60e-12} {4e-9 0.0 40e-12} {7e-9 1.0 60e-12} {10e-9 0.0 90e-12}} 13000]
write_file [file join $folder rc_falls_90_40.txt] \
    [settled_wave {{1e-9 1.0 60e-12} {4e-9 0.0 90e-12} {7e-9 1.0 60e-12} {10e-9 0.0 40e-12}} 13000]

# Garbled and short files
write_file [file join $folder garbled_wave.txt] {"0.0 0.0" "1e-12 0.1" "2e-12 abc" "3e-12 0.3"}
write_file [file join $folder short_wave.txt] {"0.0 0.0" "1e-12 0.1"}

# PRBS7 stream at 0.8 ns bits with 60 ps RC edges, inverted as at the far end
set tbit 0.8e-9
set settling 20
set bits [prbs::stream $settling]

# Sample a stream of RC steps every 20 ps from the zero level up to duration seconds
proc stream_samples {steps duration} {
    set lines {}
    set stop [expr {int($duration / 20e-12)}]
    for {set sample 0} {$sample <= $stop} {incr sample} {
        set time [expr {$sample * 20e-12}]
        lappend lines [format "%.6e %.9f" $time [rc_value $steps $time 0.8]]
    }
    return $lines
}

proc stream_wave {bits tbit flip {delay 0.0} {early 0.0} {moved {}}} {
    set steps {}
    set level 0
    for {set index 0} {$index < [llength $bits]} {incr index} {
        set bit [lindex $bits $index]
        if {$index == $flip} {
            set bit [expr {!$bit}]
        }
        set target [expr {$bit ? 0.2 : 0.8}]
        set shift [expr {$bit ? -$early / 2 : $early / 2}]
        if {[dict exists $moved $index]} {
            set shift [expr {$shift + [dict get $moved $index]}]
        }
        lappend steps [list [expr {$index * $tbit + 1e-9 + $delay + $shift}] $target 60e-12]
    }
    return [stream_samples $steps [expr {[llength $bits] * $tbit + 2e-9 + $delay}]]
}
write_file [file join $folder prbs_info.txt] [list "tbit $tbit" "tstart 1e-9" "settling $settling"]
write_file [file join $folder prbs_clean.txt] [stream_wave $bits $tbit -1]
write_file [file join $folder prbs_one_error.txt] [stream_wave $bits $tbit 60]

# Same stream arriving 1.5 bits late, as through a line longer than a bit
write_file [file join $folder prbs_late.txt] [stream_wave $bits $tbit -1 [expr {1.5 * $tbit}]]

# Same stream with ones 20 ps wider than zeros, and the reverse
write_file [file join $folder prbs_wide_ones.txt] [stream_wave $bits $tbit -1 0.0 10e-12]
write_file [file join $folder prbs_wide_zeros.txt] [stream_wave $bits $tbit -1 0.0 -10e-12]

# Same stream with single edges moved off the bit grid (bits 60 and 90 both start an edge)
write_file [file join $folder prbs_edge_late.txt] [stream_wave $bits $tbit -1 0.0 0.0 {60 30e-12}]
write_file [file join $folder prbs_edges_late_early.txt] [stream_wave $bits $tbit -1 0.0 0.0 {60 20e-12 90 -10e-12}]
write_file [file join $folder prbs_edges_early_late.txt] [stream_wave $bits $tbit -1 0.0 0.0 {60 -10e-12 90 20e-12}]

# Same stream whose level creeps toward its target over each run, as after a
# lossy line. Position p in a run sits 0.06 exp(-p) V short of 0.2 V (one) or
# 0.8 V (zero), so the settled step is read at the end of the longest runs.
proc creeping_wave {bits tbit} {
    set steps {}
    set position 0
    for {set index 0} {$index < [llength $bits]} {incr index} {
        set bit [lindex $bits $index]
        if {$index > 0 && [lindex $bits $index-1] == $bit} {
            incr position
        } else {
            set position 0
        }
        set short [expr {0.06 * exp(-$position)}]
        set target [expr {$bit ? 0.2 + $short : 0.8 - $short}]
        lappend steps [list [expr {$index * $tbit + 1e-9}] $target 60e-12]
    }
    return [stream_samples $steps [expr {[llength $bits] * $tbit + 2e-9}]]
}
write_file [file join $folder prbs_creeping.txt] [creeping_wave $bits $tbit]

# Port impedances: freq re im
proc impedance {points} {
    set lines {}
    foreach point $points {
        lappend lines [format "%.6e %.6f %.6f" {*}$point]
    }
    return $lines
}
write_file [file join $folder z_75_ohm.txt] [impedance {{1e7 75 0} {1e8 75 0} {1e9 75 0}}]
write_file [file join $folder z_25_ohm.txt] [impedance {{1e7 25 0} {1e8 25 0} {1e9 25 0}}]
write_file [file join $folder z_100_ohm.txt] [impedance {{1e7 100 0} {1e8 100 0} {1e9 100 0}}]
write_file [file join $folder z_out_of_band.txt] [impedance {{5e6 200 0} {1e7 75 0} {1e9 75 0} {2e9 200 0}}]
write_file [file join $folder z_garbled.txt] {"1e7 75 0" "1e8 75" "1e9 75 0"}
