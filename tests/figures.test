# Tests of bench/figures.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench figures.tcl]

tcltest::test parse_known {figures are read in order, other lines are skipped} -body {
    figures::parse "Circuit: rasdrv\ncode = 3.100000e+01\nim_ma = 1.182093e+01\nNo. of Data Rows : 1\ncode = 2.9e+01"
} -result {code 3.100000e+01 im_ma 1.182093e+01 code 2.9e+01}

tcltest::test parse_garbled {a figure without a number fails} -body {
    figures::parse "im_ma = \nvrep_mv = 600"
} -returnCodes error -match glob -result {*im_ma has no number*}

tcltest::test parse_word {a figure that is a word fails} -body {
    figures::parse "vrep_mv = failed"
} -returnCodes error -match glob -result {*vrep_mv has no number*}

tcltest::test one_missing {a missing figure fails} -body {
    figures::one {code 31} im_ma
} -returnCodes error -match glob -result {*im_ma printed 0 times*}

tcltest::test one_repeated {a figure printed twice fails where one is expected} -body {
    figures::one {code 31 code 29} code
} -returnCodes error -match glob -result {*code printed 2 times*}

tcltest::test values_order {repeated figures keep their order} -body {
    figures::values {im_ma 11.5 vrep_mv 600 im_ma 12.1} im_ma
} -result {11.5 12.1}

tcltest::test span_ab {lowest and highest, larger second} -body {
    figures::span {11.6 12.2 11.4}
} -result {11.4 12.2}

tcltest::test span_ba {lowest and highest, larger first} -body {
    figures::span {12.2 11.4 11.6}
} -result {11.4 12.2}

tcltest::test span_empty {an empty list fails} -body {
    figures::span {}
} -returnCodes error -match glob -result {*no values*}
