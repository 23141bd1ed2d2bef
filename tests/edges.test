# Tests of bench/edges.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests cases]
source [file join $root bench edges.tcl]

proc run_edges {args} {
    global root
    return [exec tclsh [file join $root bench edges.tcl] {*}$args]
}

# Return the value printed under name
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set info [file join $cases edges_info.txt]
set tau_ln4 [expr {log(4.0)}]

tcltest::test rc_rise {RC rise of 100 ps gives tau ln 4} -body {
    set text [run_edges --info $info [file join $cases rc_rise100_fall50.txt]]
    near [figure $text rise_ps] [expr {100 * $tau_ln4}] 0.01
} -result 1

tcltest::test rc_fall {RC fall of 50 ps is not taken for the rise} -body {
    set text [run_edges --info $info [file join $cases rc_rise100_fall50.txt]]
    near [figure $text fall_ps] [expr {50 * $tau_ln4}] 0.01
} -result 1

tcltest::test worst_rise_ab {slower rise second is the worst} -body {
    set text [run_edges --info $info [file join $cases rc_rises_100_150.txt]]
    near [figure $text rise_ps] [expr {150 * $tau_ln4}] 0.01
} -result 1

tcltest::test worst_rise_ba {slower rise first is the worst} -body {
    set text [run_edges --info $info [file join $cases rc_rises_150_100.txt]]
    near [figure $text rise_ps] [expr {150 * $tau_ln4}] 0.01
} -result 1

tcltest::test worst_fall_ab {slower fall second is the worst} -body {
    set text [run_edges --info $info [file join $cases rc_falls_40_90.txt]]
    near [figure $text fall_ps] [expr {90 * $tau_ln4}] 0.01
} -result 1

tcltest::test worst_fall_ba {slower fall first is the worst} -body {
    set text [run_edges --info $info [file join $cases rc_falls_90_40.txt]]
    near [figure $text fall_ps] [expr {90 * $tau_ln4}] 0.01
} -result 1

tcltest::test levels {settled levels of the RC step} -body {
    lassign [edges::levels [wave::read_wave [file join $cases rc_rise100_fall50.txt]]] base top
    list [expr {abs($base) < 0.002}] [expr {abs($top - 1.0) < 0.002}]
} -result {1 1}

tcltest::test load_step {load step of a 0.6 V swing into 50 ohm} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --load 50 [file join $cases prbs_clean.txt]]
    near [figure $text load_step_ma] 12.0 0.01
} -result 1

tcltest::test load_step_settled {load step at the end of the longest runs, not at the common levels} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --load 50 [file join $cases prbs_creeping.txt]]
    set expected [expr {1000.0 * (0.6 - 0.06 * exp(-6) - 0.06 * exp(-5)) / 50}]
    near [figure $text load_step_ma] $expected 0.002
} -result 1

tcltest::test no_errors {clean PRBS7 at the far end} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --errors --inverted [file join $cases prbs_clean.txt]]
    figure $text bit_errors
} -result 0

tcltest::test one_error {one flipped bit is counted} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --errors --inverted [file join $cases prbs_one_error.txt]]
    figure $text bit_errors
} -result 1

tcltest::test late {a stream later than one bit, led by a one, has no error} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --errors --inverted [file join $cases prbs_late.txt]]
    figure $text bit_errors
} -result 0

tcltest::test dcd_clean {equal edges give no duty-cycle distortion} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --errors --inverted [file join $cases prbs_clean.txt]]
    list [expr {[figure $text dcd_ps] < 0.5}] [near [figure $text one_width_ps] 800.0 0.002]
} -result {1 1}

tcltest::test dcd_wide_ones {ones 20 ps wider than zeros} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --errors --inverted [file join $cases prbs_wide_ones.txt]]
    list [near [figure $text dcd_ps] 20.0 0.05] [near [figure $text one_width_ps] 810.0 0.002] [near [figure $text zero_width_ps] 790.0 0.002]
} -result {1 1 1}

tcltest::test dcd_wide_zeros {zeros 20 ps wider than ones} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --errors --inverted [file join $cases prbs_wide_zeros.txt]]
    list [near [figure $text dcd_ps] 20.0 0.05] [near [figure $text one_width_ps] 790.0 0.002] [near [figure $text zero_width_ps] 810.0 0.002]
} -result {1 1 1}

tcltest::test ddj_clean {equal edges on the bit grid give no spread} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --jitter [file join $cases prbs_clean.txt]]
    expr {[figure $text ddj_ps] < 0.5}
} -result 1

tcltest::test ddj_one_late {one edge 30 ps late} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --jitter [file join $cases prbs_edge_late.txt]]
    near [figure $text ddj_ps] 30.0 0.03
} -result 1

tcltest::test ddj_late_early {an edge 20 ps late before one 10 ps early} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --jitter [file join $cases prbs_edges_late_early.txt]]
    near [figure $text ddj_ps] 30.0 0.03
} -result 1

tcltest::test ddj_early_late {an edge 10 ps early before one 20 ps late} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --jitter [file join $cases prbs_edges_early_late.txt]]
    near [figure $text ddj_ps] 30.0 0.03
} -result 1

tcltest::test ddj_wide_ones {ones 20 ps wider than zeros move each edge 5 ps off the grid, a spread of 10 ps} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --jitter [file join $cases prbs_wide_ones.txt]]
    near [figure $text ddj_ps] 10.0 0.05
} -result 1

tcltest::test polarity {the wrong polarity fails every bit} -body {
    set text [run_edges --info [file join $cases prbs_info.txt] --errors [file join $cases prbs_clean.txt]]
    figure $text bit_errors
} -result 127

tcltest::test garbled {a garbled sample fails} -body {
    run_edges --info $info [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result {*is not a number*}

tcltest::test short {a file of two samples fails} -body {
    run_edges --info $info [file join $cases short_wave.txt]
} -returnCodes error -match glob -result {*only 2 rows*}

tcltest::test missing {a missing file fails} -body {
    run_edges --info $info [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*cannot read*}

tcltest::test missing_info {an info file without tbit fails} -body {
    run_edges --info [file join $cases z_75_ohm.txt] [file join $cases rc_rise100_fall50.txt]
} -returnCodes error -match glob -result {*cannot read*}
