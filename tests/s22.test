# Tests of bench/s22.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests cases]
source [file join $root bench s22.tcl]

proc run_s22 {args} {
    global root
    return [exec tclsh [file join $root bench s22.tcl] {*}$args]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

tcltest::test mismatch_75 {75 ohm against 50 ohm} -body {
    format %.2f [figure [run_s22 zero=[file join $cases z_75_ohm.txt]] s22_db]
} -result -13.98

tcltest::test mismatch_25 {25 ohm gives a negative dB figure} -body {
    format %.2f [figure [run_s22 zero=[file join $cases z_25_ohm.txt]] s22_db]
} -result -9.54

tcltest::test matched {50 ohm reflects nothing} -body {
    s22::db 50.0 0.0
} -result -Inf

tcltest::test reactive {a pure 50 ohm reactance reflects everything} -body {
    format %.3f [s22::db 0.0 50.0]
} -result 0.000

tcltest::test worst_ab {worse state second} -body {
    set text [run_s22 zero=[file join $cases z_75_ohm.txt] one=[file join $cases z_100_ohm.txt]]
    list [figure $text s22_db] [figure $text s22_zero_db] [figure $text s22_one_db]
} -result {-9.542 -13.979 -9.542}

tcltest::test worst_ba {worse state first} -body {
    set text [run_s22 zero=[file join $cases z_100_ohm.txt] one=[file join $cases z_75_ohm.txt]]
    figure $text s22_db
} -result -9.542

tcltest::test band {points outside 10 MHz to 1 GHz are left out} -body {
    figure [run_s22 zero=[file join $cases z_out_of_band.txt]] s22_db
} -result -13.979

tcltest::test empty_band {a file with no point in the band fails} -body {
    run_s22 --band 2e9 3e9 zero=[file join $cases z_75_ohm.txt]
} -returnCodes error -match glob -result {*no point between*}

tcltest::test garbled {a short row fails} -body {
    run_s22 zero=[file join $cases z_garbled.txt]
} -returnCodes error -match glob -result {*expected 3 numbers*}

tcltest::test missing {a missing file fails} -body {
    run_s22 zero=[file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

tcltest::test total_ab {a named total takes the worst, worse file second} -body {
    set text [run_s22 --total s22_offcode_db low_zero=[file join $cases z_75_ohm.txt] high_one=[file join $cases z_100_ohm.txt]]
    list [figure $text s22_offcode_db] [figure $text s22_low_zero_db] [regexp -line {^s22_db =} $text]
} -result {-9.542 -13.979 0}

tcltest::test total_ba {a named total takes the worst, worse file first} -body {
    figure [run_s22 --total s22_offcode_db low_zero=[file join $cases z_100_ohm.txt] high_one=[file join $cases z_75_ohm.txt]] s22_offcode_db
} -result -9.542
