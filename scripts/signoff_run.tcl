#!/usr/bin/env tclsh
# Whole signoff run with pending list and bench times

package require json

set config [lindex $argv 0]
if {$config eq ""} {
    puts stderr "usage: signoff_run.tcl CONFIG"
    exit 2
}
set name [file rootname [file tail $config]]
set report [file join build signoff $name report.json]

# Run signoff whole, keeping its exit code
puts "signoff_run: signoff run $config"
set started [clock milliseconds]
set status 0
if {[catch {exec signoff run $config >@ stdout 2>@ stderr} message options]} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    } else {
        puts stderr "signoff_run: $message"
        exit 1
    }
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]

# Print the open items
puts "\nsignoff_run: signoff/pending"
if {![file readable signoff/pending]} {
    puts stderr "signoff_run: signoff/pending is missing"
    exit 1
}
set handle [open signoff/pending r]
puts [read $handle]
close $handle

# Print each check's time from the report
if {![file readable $report]} {
    puts stderr "signoff_run: no report at $report"
    exit 1
}
set handle [open $report r]
set data [json::json2dict [read $handle]]
close $handle
puts "signoff_run: time of each check"
dict for {check body} [dict get $data checks] {
    puts [format "  %-12s %8.1f s" $check [dict get $body seconds]]
}

# Print each bench's run times from its run folders
# Each run is one ngspice thread at a time, so the span from its deck (or command line) to the last line of its log is its time.
puts "signoff_run: time of each bench run (deck or command written to log closed)"
foreach folder [lsort [glob -nocomplain -type d [file join build signoff $name spec *]]] {
    set runs 0
    set total 0
    set longest 0
    foreach run [glob -nocomplain -type d [file join $folder *]] {
        set deck [file join $run run.sp]
        set log [file join $run run.log]

        # A command bench leaves its command line and log instead of a deck
        if {![file exists $deck]} {
            set deck [file join $run command.log.cmd]
            set log [file join $run command.log]
        }
        if {![file exists $deck] || ![file exists $log]} {
            continue
        }
        set seconds [expr {[file mtime $log] - [file mtime $deck]}]
        incr runs
        incr total $seconds
        set longest [expr {max($longest, $seconds)}]
    }
    puts [format "  %-12s %3d runs, %5d s in all, longest %4d s" [file tail $folder] $runs $total $longest]
}
puts [format "signoff_run: whole run %.1f s, verdict %s" $wall [dict get $data verdict]]
exit $status
