#!/usr/bin/env tclsh
# Edges, levels and bit errors of a data waveform

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] prbs.tcl]

namespace eval edges {}

# Keep the samples from start on
proc edges::window {samples start} {
    set kept {}
    foreach sample $samples {
        if {[lindex $sample 0] >= $start} {
            lappend kept $sample
        }
    }
    if {[llength $kept] < 3} {
        error "fewer than 3 samples after [format %g $start] s"
    }
    return $kept
}

# Find the settled low and high levels as the time-weighted modes of each half
proc edges::levels {samples} {
    set low Inf
    set high -Inf
    foreach sample $samples {
        set value [lindex $sample 1]
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    set span [expr {$high - $low}]
    if {$span <= 0} {
        error "the waveform never moves"
    }
    set bins 200
    set weight [lrepeat $bins 0.0]
    set moment [lrepeat $bins 0.0]
    for {set index 1} {$index < [llength $samples]} {incr index} {
        lassign [lindex $samples $index-1] time0 value0
        lassign [lindex $samples $index] time1 value1
        set value [expr {($value0 + $value1) / 2.0}]
        set bin [expr {min($bins - 1, max(0, int(($value - $low) / $span * $bins)))}]
        lset weight $bin [expr {[lindex $weight $bin] + $time1 - $time0}]
        lset moment $bin [expr {[lindex $moment $bin] + ($time1 - $time0) * $value}]
    }
    set half [expr {$bins / 2}]
    set base [edges::mode $weight $moment 0 [expr {$half - 1}]]
    set top [edges::mode $weight $moment $half [expr {$bins - 1}]]
    return [list $base $top]
}

# Return the mean level of the heaviest bin between first and last, with its neighbours
proc edges::mode {weight moment first last} {
    set best $first
    for {set index $first} {$index <= $last} {incr index} {
        if {[lindex $weight $index] > [lindex $weight $best]} {
            set best $index
        }
    }
    set total 0.0
    set sum 0.0
    for {set index [expr {max($first, $best - 1)}]} {$index <= min($last, $best + 1)} {incr index} {
        set total [expr {$total + [lindex $weight $index]}]
        set sum [expr {$sum + [lindex $moment $index]}]
    }
    return [expr {$sum / $total}]
}

# Time at which the segment from sample index-1 to index crosses level
proc edges::crossing {samples index level} {
    lassign [lindex $samples $index-1] time0 value0
    lassign [lindex $samples $index] time1 value1
    return [expr {$time0 + ($level - $value0) / ($value1 - $value0) * ($time1 - $time0)}]
}

# Return the 20-80% times of every rising and every falling edge
proc edges::transitions {samples base top} {
    set step [expr {$top - $base}]
    set lower [expr {$base + 0.2 * $step}]
    set upper [expr {$base + 0.8 * $step}]
    set rises {}
    set falls {}
    set lastLower {}
    set lastUpper {}
    for {set index 1} {$index < [llength $samples]} {incr index} {
        set value0 [lindex $samples $index-1 1]
        set value1 [lindex $samples $index 1]

        # rising: last upward 20% crossing, then the 80% crossing
        if {$value0 < $lower && $value1 >= $lower} {
            set lastLower [edges::crossing $samples $index $lower]
        }
        if {$value0 < $upper && $value1 >= $upper && $lastLower ne ""} {
            lappend rises [expr {[edges::crossing $samples $index $upper] - $lastLower}]
            set lastLower {}
        }

        # falling: last downward 80% crossing, then the 20% crossing
        if {$value0 > $upper && $value1 <= $upper} {
            set lastUpper [edges::crossing $samples $index $upper]
        }
        if {$value0 > $lower && $value1 <= $lower && $lastUpper ne ""} {
            lappend falls [expr {[edges::crossing $samples $index $lower] - $lastUpper}]
            set lastUpper {}
        }
    }
    return [list $rises $falls]
}

proc edges::worst {times kind} {
    if {[llength $times] == 0} {
        error "no $kind edge found"
    }
    return [tcl::mathfunc::max {*}$times]
}

# Return the first crossing of level between two times
proc edges::crossing_between {samples level from to} {
    for {set index 1} {$index < [llength $samples]} {incr index} {
        if {[lindex $samples $index 0] < $from} {
            continue
        }
        if {[lindex $samples $index-1 0] > $to} {
            break
        }
        set value0 [lindex $samples $index-1 1]
        set value1 [lindex $samples $index 1]
        if {($value0 - $level) * ($value1 - $level) < 0} {
            return [edges::crossing $samples $index $level]
        }
    }
    error "no crossing between [format %g $from] and [format %g $to] s"
}

# Return the channel delay, taken from the first edge of the stream
proc edges::delay {samples bits tbit tstart middle} {
    # DIN idles low before tstart, so the first one is the first edge
    set first [lsearch -exact $bits 1]
    if {$first < 0} {
        error "the pattern has no edge"
    }
    set sent [expr {$tstart + $first * $tbit}]
    if {[catch {edges::crossing_between $samples $middle $sent Inf} arrival]} {
        error "no edge arrived after [format %g $sent] s"
    }
    return [expr {$arrival - $sent}]
}

# Count wrong bits, sampling each bit at its centre after the first edge sets the delay
proc edges::bit_errors {samples bits tbit tstart settling base top inverted} {
    set middle [expr {($base + $top) / 2.0}]
    set delay [edges::delay $samples $bits $tbit $tstart $middle]
    set last [lindex $samples end 0]
    set errors 0
    set cursor 1
    for {set index $settling} {$index < [llength $bits]} {incr index} {
        set when [expr {$tstart + $delay + ($index + 0.5) * $tbit}]
        if {$when > $last} {
            error "the waveform ends before bit $index"
        }
        while {[lindex $samples $cursor 0] < $when} {
            incr cursor
        }
        set value [expr {[lindex $samples $cursor-1 1] + ($when - [lindex $samples $cursor-1 0]) \
            / ([lindex $samples $cursor 0] - [lindex $samples $cursor-1 0]) \
            * ([lindex $samples $cursor 1] - [lindex $samples $cursor-1 1])}]
        set received [expr {($value > $middle) != $inverted}]
        if {$received != [lindex $bits $index]} {
            incr errors
        }
    }
    return $errors
}

# Return the mean widths of single ones and single zeros at the mid level
proc edges::pulse_widths {samples bits tbit tstart settling base top} {
    set middle [expr {($base + $top) / 2.0}]
    set delay [edges::delay $samples $bits $tbit $tstart $middle]
    set widths [dict create 0 {} 1 {}]
    for {set index [expr {$settling + 1}]} {$index < [llength $bits] - 1} {incr index} {
        set bit [lindex $bits $index]
        if {[lindex $bits $index-1] == $bit || [lindex $bits $index+1] == $bit} {
            continue
        }
        set start [expr {$tstart + $delay + $index * $tbit}]
        set begin [edges::crossing_between $samples $middle [expr {$start - $tbit / 2}] [expr {$start + $tbit / 2}]]
        set end [edges::crossing_between $samples $middle [expr {$start + $tbit / 2}] [expr {$start + 1.5 * $tbit}]]
        dict lappend widths $bit [expr {$end - $begin}]
    }
    set means {}
    foreach bit {1 0} {
        set list [dict get $widths $bit]
        if {[llength $list] == 0} {
            error "the pattern has no single [expr {$bit ? "one" : "zero"}] after the settling bits"
        }
        lappend means [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
    }
    return $means
}

# Return the peak-to-peak spread of the mid-level crossings against the bit grid
proc edges::crossing_spread {samples bits tbit tstart settling base top} {
    set middle [expr {($base + $top) / 2.0}]
    set delay [edges::delay $samples $bits $tbit $tstart $middle]
    set offsets {}
    for {set index [expr {$settling + 1}]} {$index < [llength $bits]} {incr index} {
        if {[lindex $bits $index] == [lindex $bits $index-1]} {
            continue
        }
        set expected [expr {$tstart + $delay + $index * $tbit}]
        set when [edges::crossing_between $samples $middle [expr {$expected - $tbit / 2}] [expr {$expected + $tbit / 2}]]
        lappend offsets [expr {$when - $expected}]
    }
    if {[llength $offsets] < 2} {
        error "fewer than two edges after the settling bits"
    }
    return [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]}]
}

# Return the levels at the centre of the last bit of the longest run of each value
# These are the most settled levels of the stream, because a lossy line leaves
# a slow tail after every edge.
proc edges::run_levels {samples bits tbit tstart settling base top} {
    set middle [expr {($base + $top) / 2.0}]
    set delay [edges::delay $samples $bits $tbit $tstart $middle]
    set longest [dict create 0 {0 -1} 1 {0 -1}]
    set length 0
    for {set index 0} {$index < [llength $bits]} {incr index} {
        set bit [lindex $bits $index]
        if {$index > 0 && [lindex $bits $index-1] == $bit} {
            incr length
        } else {
            set length 1
        }
        if {$index >= $settling && $length > [lindex [dict get $longest $bit] 0]} {
            dict set longest $bit [list $length $index]
        }
    }
    set levels {}
    foreach bit {0 1} {
        set last [lindex [dict get $longest $bit] 1]
        if {$last < 0} {
            error "the pattern has no [expr {$bit ? "one" : "zero"}] after the settling bits"
        }
        set when [expr {$tstart + $delay + ($last + 0.5) * $tbit}]
        lappend levels [edges::value_at $samples $when]
    }
    return $levels
}

# Interpolate the waveform at one time
proc edges::value_at {samples when} {
    for {set index 1} {$index < [llength $samples]} {incr index} {
        if {[lindex $samples $index 0] >= $when} {
            lassign [lindex $samples $index-1] time0 value0
            lassign [lindex $samples $index] time1 value1
            return [expr {$value0 + ($when - $time0) / ($time1 - $time0) * ($value1 - $value0)}]
        }
    }
    error "the waveform ends before [format %g $when] s"
}

proc edges::main {arguments} {
    set prefix ""
    set info ""
    set load ""
    set errors 0
    set jitter 0
    set inverted 0
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --prefix {set arguments [lassign $arguments prefix]}
            --info {set arguments [lassign $arguments info]}
            --load {set arguments [lassign $arguments load]}
            --errors {set errors 1}
            --jitter {set jitter 1}
            --inverted {set inverted 1}
            default {lappend files $word}
        }
    }
    if {[llength $files] != 1 || $info eq ""} {
        error "usage: edges.tcl --info INFO ?--prefix P? ?--load OHMS? ?--errors? ?--jitter? ?--inverted? WAVE"
    }
    set settings [wave::read_info $info]
    foreach key {tbit tstart settling} {
        if {![dict exists $settings $key]} {
            error "$info has no $key"
        }
    }
    set tbit [dict get $settings tbit]
    set tstart [dict get $settings tstart]
    set settling [expr {int([dict get $settings settling])}]

    # Judge only the bits after the settling ones
    set all [wave::read_wave [lindex $files 0]]
    set streamed [edges::window $all $tstart]
    set bits [prbs::stream $settling]
    set samples [edges::window $all [expr {$tstart + $settling * $tbit}]]
    lassign [edges::levels $samples] base top
    lassign [edges::transitions $samples $base $top] rises falls
    puts "${prefix}rise_ps = [format %.2f [expr {1e12 * [edges::worst $rises rising]}]]"
    puts "${prefix}fall_ps = [format %.2f [expr {1e12 * [edges::worst $falls falling]}]]"
    puts "${prefix}base_v = [format %.4f $base]"
    puts "${prefix}top_v = [format %.4f $top]"
    if {$load ne ""} {
        lassign [edges::run_levels $streamed $bits $tbit $tstart $settling $base $top] zero one
        puts "${prefix}load_step_ma = [format %.3f [expr {1000.0 * abs($zero - $one) / $load}]]"
    }
    if {$errors} {
        set count [edges::bit_errors $streamed $bits $tbit $tstart $settling $base $top $inverted]
        puts "${prefix}bit_errors = $count"
        lassign [edges::pulse_widths $streamed $bits $tbit $tstart $settling $base $top] one zero
        puts "${prefix}one_width_ps = [format %.2f [expr {1e12 * $one}]]"
        puts "${prefix}zero_width_ps = [format %.2f [expr {1e12 * $zero}]]"
        puts "${prefix}dcd_ps = [format %.2f [expr {1e12 * abs($one - $zero)}]]"
    }
    if {$jitter} {
        set spread [edges::crossing_spread $streamed $bits $tbit $tstart $settling $base $top]
        puts "${prefix}ddj_ps = [format %.2f [expr {1e12 * $spread}]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {edges::main $argv} message]} {
        puts stderr "edges.tcl: $message"
        exit 1
    }
}
