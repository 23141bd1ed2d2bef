#!/usr/bin/env tclsh
# Calibration logic place and route

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc progress {message} {
    set seconds [expr {([clock milliseconds] - $::started) / 1000}]
    puts [format "flow: %4d s  %s" $seconds $message]
    flush stdout
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Print the end of a log after a failed step
proc show_tail {path} {
    if {![file readable $path]} {
        return
    }
    set lines [split [string trimright [read_text $path]] "\n"]
    puts stderr [join [lrange $lines end-24 end] "\n"]
}

set started [clock milliseconds]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

# Find the project and the work folder
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set config [file join $root flow config.mk]
set sdc [file join $root flow cal_sar.sdc]
set results [file join $work results sky130hd cal_sar base]
set reports [file join $work reports sky130hd cal_sar base]
set logs [file join $work logs sky130hd cal_sar base]
set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $lib_dir sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# Start from an empty tree
# The flow's make rules do not depend on config.mk, so a changed setting
# would otherwise leave stale stages in place.
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
progress "work folder $work"

# Run the stock flow
# A parent make passes its flags and command-line variables down through
# MAKEFLAGS, which would reach the flow's own make, so they are dropped.
foreach name {MAKEFLAGS MAKELEVEL MFLAGS} {
    unset -nocomplain ::env($name)
}
set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish]
set flow_log [file join $work flow.log]
set log [open $flow_log w]
cd $work
set pipe [open |[concat $command {2>@1}] r]
cd $root
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^Running \S+\.tcl, stage (\S+)} $line -> stage]} {
        progress "stage $stage"
    } elseif {[regexp {scripts/synth\.sh \S+/(synth\w*)\.tcl} $line -> stage]} {
        progress "stage $stage"
    } elseif {[regexp {klayout\.sh .*design_name=} $line]} {
        progress "stage GDS merge"
    }
}
close $log
if {[catch {close $pipe} message]} {
    show_tail $flow_log
    fail "the flow failed, see $flow_log"
}
progress "flow done"

# Count the router's final violations
# The DRC report holds the markers of the last iteration only, and the
# log's last count must agree with it.
set route_log [read_text [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {![llength $counts]} {
    fail "no violation count in 5_2_route.log"
}
set logged [lindex $counts end]
set drc [read_text [file join $reports 5_route_drc.rpt]]
set route_violations [regexp -all -line {^\s*violation type:} $drc]
if {$route_violations != $logged} {
    fail "5_route_drc.rpt holds $route_violations violations, 5_2_route.log $logged"
}
progress "route violations $route_violations"

# Time the routed block at each corner alone
foreach file {6_final.odb 6_final.spef} {
    if {![file readable [file join $results $file]]} {
        fail "$file is missing"
    }
}
foreach {corner lib} $corners {
    set script [file join $work timing_$corner.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        [list read_db [file join $results 6_final.odb]] \
        [list read_liberty $lib] \
        [list read_sdc $sdc] \
        {set_propagated_clock [all_clocks]} \
        [list read_spef [file join $results 6_final.spef]] \
        {report_parasitic_annotation -report_unannotated} \
        {check_setup -verbose} \
        {report_checks -path_delay max -format full_clock_expanded -digits 3} \
        {report_checks -path_delay min -format full_clock_expanded -digits 3} \
        {puts "worst_slack [worst_slack -max] [worst_slack -min]"}] "\n"]
    close $handle

    set timing_log [file join $work timing_$corner.log]
    progress "timing at the $corner corner"
    if {[catch {exec openroad -no_init -exit -threads 2 $script > $timing_log 2>@1}]} {
        show_tail $timing_log
        fail "openroad failed at the $corner corner, see $timing_log"
    }
    set text [read_text $timing_log]

    # Refuse a session that warned
    # OpenSTA only warns about an SDC line that names no clock or port, and
    # check_setup only warns about missing constraints, so every warning fails.
    if {[regexp -line -nocase {^\[?(warning|error).*$} $text first]} {
        fail "$timing_log at the $corner corner: $first"
    }

    set pattern {worst_slack (-?[0-9.]+(?:e[-+]?\d+)?) (-?[0-9.]+(?:e[-+]?\d+)?)}
    if {![regexp -line $pattern $text -> setup hold]} {
        fail "no slack in $timing_log"
    }

    # Refuse an unconstrained corner
    # OpenSTA reports a huge slack when no path is timed.
    if {abs($setup) > 1e3 || abs($hold) > 1e3} {
        fail "no timed path at the $corner corner"
    }
    dict set slack $corner [list $setup $hold]
    progress [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
}

puts [format "setup_slack_ns = %.3f" [lindex [dict get $slack slow] 0]]
puts [format "hold_slack_ns = %.3f" [lindex [dict get $slack fast] 1]]
puts "route_violations = $route_violations"
