#!/usr/bin/env tclsh
# Script tests

package require tcltest
tcltest::configure -verbose {pass error}

set folder [file dirname [file normalize [info script]]]

# Write the generated cases into build
set cases [file join [file dirname $folder] build tests cases]
puts "tests: writing cases to $cases"
exec tclsh [file join $folder cases make_cases.tcl] $cases >@ stdout
foreach file [lsort [glob -directory $folder *.test]] {
    puts "tests: [file tail $file]"
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
