#!/usr/bin/env tclsh
# Model records over corners and codes

source [file join [file dirname [info script]] .. bench figures.tcl]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
set output [lindex $argv 0]
if {$output eq ""} {
    fail "usage: records.tcl OUTPUT.md"
}
set corners {tt ss_cold ss_hot ff_hot}
set work [file join $root build records]
set osdi [file join $root build model rasdrv_out.osdi]
if {![file exists $osdi]} {
    fail "$osdi is missing; run make model"
}
file mkdir $work
cd $root

# Run the model bench at every corner at once, one ngspice thread each
set pipes {}
foreach corner $corners {
    set folder [file join $work $corner]
    file delete -force $folder
    puts "records: model bench at $corner"
    flush stdout
    dict set pipes $corner [open |[list signoff sim signoff/rasdrv.toml model --corner $corner --out $folder 2>@1] r]
}
set parameters {}
set failures {}
foreach corner $corners {
    set pipe [dict get $pipes $corner]
    set text [read $pipe]
    set status [catch {close $pipe} message]
    set log [file join $work $corner spec model $corner command.log]
    if {$status || ![file readable $log]} {
        dict set failures $corner "the model bench failed: [string range $message 0 200]"
        continue
    }
    set handle [open $log r]
    set logged [read $handle]
    close $handle
    if {[catch {figures::parse $logged} pairs]} {
        dict set failures $corner "unreadable figures: $pairs"
        continue
    }
    dict set parameters $corner $pairs
    puts "records: $corner done"
}

# Run the model alone on a stream and return the figures of its far end
proc run_model {folder pairs bitrate} {
    global root osdi
    set handle [open [file join $folder settings.spice] r]
    set settings [read $handle]
    close $handle
    set settings [regsub {bitrate=\S+} $settings "bitrate=$bitrate"]
    set run [file join $folder records_[expr {int($bitrate / 1e6)}]]
    file mkdir $run
    foreach name {load.spice prbs7.spice model_run.sp} {
        file copy -force [file join $folder $name] [file join $run $name]
    }
    set handle [open [file join $run settings.spice] w]
    puts -nonewline $handle $settings
    close $handle
    set handle [open [file join $run .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nosdi $osdi"
    close $handle
    set tbit [expr {1.0 / $bitrate}]
    set handle [open [file join $run model_info.txt] w]
    puts $handle "tbit $tbit\ntstart 2e-9\nsettling 20"
    close $handle
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b model_run.sp >& model_run.log} message]
    cd $here
    if {$status} {
        error "ngspice: $message"
    }
    set text [exec tclsh [file join $root bench edges.tcl] --info [file join $run model_info.txt] \
        --load 50 --errors --jitter --inverted [file join $run far_model.txt]]
    return [figures::parse $text]
}

# Start a table under its heading, and mark a corner whose runs failed
proc table {title columns} {
    upvar lines lines
    lappend lines "" "## $title" ""
    lappend lines "| [join $columns " | "] |"
    lappend lines "|[string repeat ---| [llength $columns]]"
}
proc failed_row {corner columns reason} {
    return "| $corner | failed: $reason[string repeat " |" [expr {$columns - 2}]] |"
}

# Write the records
set lines {}
lappend lines "# Output-stage model records" ""
lappend lines "Written by scripts/records.tcl (make records) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]; do not edit. Each corner's model takes its parameters from that corner's model testbench (calibration transient, then the transistor blocks with the extracted core at the code found), and the rows below are runs of the Verilog-A model alone, so they are model figures." ""
set columns {Corner Code {itail (mA)} {vrep (mV)} gain {rout (ohm)} {tau_switch (ps)} {tau_replica (ps)} {swing, transistors (mV)} {swing, model (mV)} {swing error (%)}}
table "Parameters and agreement" $columns
foreach corner $corners {
    if {[dict exists $failures $corner]} {
        lappend lines [failed_row $corner [llength $columns] [dict get $failures $corner]]
        continue
    }
    set pairs [dict get $parameters $corner]
    set row "| $corner"
    foreach {name digits} {code 0 block_tail_ma 3 block_vrep_mv 1 block_follower_gain 3 block_rout_ohm 1 tau_switch_ps 1 tau_replica_ps 1 swing_transistor_mv 1 swing_model_mv 1 swing_error_pct 2} {
        append row " | [format %.${digits}f [figures::one $pairs $name]]"
    }
    lappend lines "$row |"
}
set columns {Corner {Bit rate} {Rise (ps)} {Fall (ps)} {Duty-cycle distortion (ps)} {Data-dependent jitter (ps)} {Bit errors}}
table "PRBS7 at two bit rates" $columns
foreach corner $corners {
    if {![dict exists $parameters $corner]} {
        lappend lines [failed_row $corner [llength $columns] [dict get $failures $corner]]
        continue
    }
    set folder [file join $work $corner spec model $corner]
    foreach bitrate {1.25e9 2.5e9} {
        set label "[expr {$bitrate / 1e9}] Gb/s"
        if {[catch {run_model $folder [dict get $parameters $corner] $bitrate} figures]} {
            lappend lines [failed_row "$corner | $label" [expr {[llength $columns] - 1}] [string range $figures 0 200]]
            continue
        }
        set row "| $corner | $label"
        foreach name {rise_ps fall_ps dcd_ps ddj_ps bit_errors} {
            append row " | [figures::one $figures $name]"
        }
        lappend lines "$row |"
    }
}

# Load step over every code, from the model's own equation with the DAC's line
set columns {Corner {Code 0 (mA)} {Code 63 (mA)} {LSB (uA)} {At the calibrated code (mA)} {Codes within 11.4 to 12.6 mA}}
lappend lines "" "## Load step over every code" ""
lappend lines "The tail current is taken as a straight line through the DAC's two ends (transistors, zero state), and the model's step of the far-end current under data is (itail x rout + gain x vrep) / (rout + 51.31 ohm), where 51.31 ohm is the termination with the line's and the bond wire's resistance. The calibrated code is marked." ""
lappend lines "| [join $columns " | "] |" "|[string repeat ---| [llength $columns]]"
foreach corner $corners {
    if {![dict exists $parameters $corner]} {
        lappend lines [failed_row $corner [llength $columns] [dict get $failures $corner]]
        continue
    }
    set pairs [dict get $parameters $corner]
    set low [figures::one $pairs block_tail_code0_ma]
    set high [figures::one $pairs block_tail_code63_ma]
    set rout [figures::one $pairs block_rout_ohm]
    set gain [figures::one $pairs block_follower_gain]
    set vrep [expr {[figures::one $pairs block_vrep_mv] / 1000.0}]
    set code [expr {int([figures::one $pairs code])}]
    set inside {}
    set steps {}
    for {set index 0} {$index < 64} {incr index} {
        set tail [expr {($low + ($high - $low) * $index / 63.0) / 1000.0}]
        set step [expr {1000.0 * ($tail * $rout + $gain * $vrep) / ($rout + 51.31)}]
        lappend steps $step
        if {$step >= 11.4 && $step <= 12.6} {
            lappend inside $index
        }
    }
    set span [expr {[llength $inside] ? "[lindex $inside 0] to [lindex $inside end]" : "none"}]
    lappend lines [format "| %s | %.3f | %.3f | %.1f | %.3f (code %d) | %s |" $corner \
        [lindex $steps 0] [lindex $steps end] [expr {1000.0 * ([lindex $steps end] - [lindex $steps 0]) / 63.0}] \
        [lindex $steps $code] $code $span]
}

set handle [open $output w]
puts $handle [join $lines "\n"]
close $handle
puts "records: wrote $output"
if {[dict size $failures] > 0} {
    puts "records: [dict size $failures] corners failed, recorded in $output"
    exit 1
}
