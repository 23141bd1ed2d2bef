#!/usr/bin/env tclsh
# Calibration legs for the cal and drift benches, and the calibration that
# the s22, stability and model benches run before their own decks

source [file join [file dirname [info script]] figures.tcl]

proc fail {message} {
    puts stderr "cal: $message"
    exit 1
}

# Read the run's corner from signoff
set mode [lindex $argv 0]
if {$mode ni {cal drift s22 stability model}} {
    fail "usage: cal.tcl cal|drift|s22|stability|model"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set folder $::env(SIGNOFF_DIR)
set corner_temp $::env(SIGNOFF_TEMP)

# List the legs: name, calibration temperature, DIN during calibration, measurement temperatures
if {$mode eq "cal"} {
    set legs [list \
        [list cal $corner_temp 0 [list $corner_temp]] \
        [list din_one $corner_temp 1 {}]]
} elseif {$mode eq "drift"} {
    set legs {
        {from_room 27 0 {-40 85}}
        {from_cold -40 0 {85}}
        {from_hot 85 0 {-40}}
    }
} elseif {$mode eq "model"} {
    set legs [list [list cal $corner_temp 0 [list $corner_temp]]]
} else {
    set legs [list [list cal $corner_temp 0 {}]]
}

# Fill the run folder
proc copy_into {source target} {
    if {[file normalize $source] ne [file normalize $target]} {
        file copy -force $source $target
    }
}
copy_into $::env(SIGNOFF_HEADER) [file join $folder header.spice]
copy_into $::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
copy_into [file join $root bench load.spice] [file join $folder load.spice]
copy_into [file join $root bench cal.sp] [file join $folder cal.sp]
if {$mode eq "stability"} {
    copy_into [file join $root bench stability.sp] [file join $folder stability.sp]
}
if {$mode eq "model"} {
    set osdi [file join $root build model rasdrv_out.osdi]
    if {![file exists $osdi]} {
        fail "$osdi is missing; run make model"
    }
    copy_into [file join $root bench model_run.sp] [file join $folder model_run.sp]
    if {[catch {exec tclsh [file join $root bench prbs7_source.tcl] [file join $folder prbs7.spice]} message]} {
        fail "prbs7_source.tcl: $message"
    }
}

# Read the core's subcircuit from the netlist, continuation lines joined
proc core_lines {netlist} {
    set handle [open $netlist r]
    set lines {}
    set inside 0
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^\.subckt\s+core\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$inside} {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Sum the currents of every finger with this gate between two nets
# ngspice gives a finger drawn with drain and source swapped a positive id too, so each finger counts by its size.
proc finger_sum {lines variable gate first second} {
    set sum [list "let $variable = 0"]
    foreach line $lines {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\s} $line -> name drain device_gate source]} {
            continue
        }
        if {$device_gate ne $gate} {
            continue
        }
        if {[lsort [list $drain $source]] eq [lsort [list $first $second]]} {
            lappend sum "let $variable = $variable + abs(@m.xdut.xcore.[string tolower $name].msky130_fd_pr__nfet_01v8\[id\])"
        }
    }
    if {[llength $sum] == 1} {
        fail "no finger of gate $gate between $first and $second in the extracted core"
    }
    return [join $sum "\n"]
}

# Name the one merged device with this gate between two nets
proc device_name {lines gate first second} {
    set found {}
    foreach line $lines {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\s} $line -> name drain device_gate source]} {
            continue
        }
        if {$device_gate eq $gate && [lsort [list $drain $source]] eq [lsort [list $first $second]]} {
            lappend found [string tolower $name]
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] devices of gate $gate between $first and $second in the extracted core"
    }
    return [lindex $found 0]
}

# Rewrite a deck's core nodes and devices for an extracted core
# Magic flattens the core, so an internal node xout.tail becomes xout_tail and
# each device is one merged instance named by its terminals.
proc adapt {deck lines name} {
    set devices {
        xout.xsw_out GP OUT xout_tail
        xout.xsw_dum GN xout_dummy xout_tail
        xrep.xmf xrep_rg VDD OUT
        xrep.xknob KNOB xrep_rn xrep_ks
    }
    set rewritten {}
    set sums 0
    foreach line [split $deck "\n"] {
        if {[string match "let tail_a = @m.*" $line]} {
            set line [finger_sum $lines tail_a TB xout_tail VSS]
            incr sums
        } elseif {[string match "    let follower_\$state = @m.*" $line]} {
            set line [finger_sum $lines {follower_$state} xrep_rg VDD OUT]
            incr sums
        }
        foreach {path gate first second} $devices {
            set schematic "@m.xdut.xcore.$path."
            if {[string first $schematic $line] >= 0} {
                set line [string map [list $schematic "@m.xdut.xcore.[device_name $lines $gate $first $second]."] $line]
            }
        }
        set line [regsub -all {v\(xdut\.xcore\.(\w+)\.(\w+)\)} $line {v(xdut.xcore.\1_\2)}]
        lappend rewritten [regsub -all {(\s)xdut\.xcore\.(xout|xrep)\.(\w+)(\s)} $line {\1xdut.xcore.\2_\3\4}]
    }
    set deck [join $rewritten "\n"]
    if {$name eq "cal_op.sp" && $sums != 2} {
        fail "cal_op.sp has $sums of its two device sums"
    }
    if {[regexp {xdut\.xcore\.(xout|xrep)\.\w+} $deck found]} {
        fail "$name still names $found after the rewrite"
    }
    return $deck
}

# Copy the operating-point and small-signal decks, rewritten for an extracted core
set lines [core_lines $::env(SIGNOFF_NETLIST)]
if {[llength $lines] == 0} {
    fail "no core subcircuit in $::env(SIGNOFF_NETLIST)"
}
set extracted [expr {[lsearch -regexp $lines {^xout\s}] < 0}]
if {$extracted} {
    puts "cal: extracted core, [llength $lines] lines"
}
set decks [list cal_op.sp]
if {$mode in {s22 model}} {
    lappend decks $mode.sp
}
foreach name $decks {
    set handle [open [file join $root bench $name] r]
    set deck [read $handle]
    close $handle
    if {$extracted} {
        set deck [adapt $deck $lines $name]
    }
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle $deck
    close $handle
}

set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa"
if {$mode eq "model"} {
    puts $handle "osdi $osdi"
}
close $handle

# Take the top level without its includes, since the cells come from signoff
set handle [open [file join $root spice rasdrv.spice] r]
set top {}
foreach line [split [read $handle] "\n"] {
    if {![string match -nocase ".include*" $line]} {
        lappend top $line
    }
}
close $handle
set handle [open [file join $folder top.spice] w]
puts $handle [join $top "\n"]
close $handle

# Run one deck in the run folder and return its figures
proc run_deck {folder deck log} {
    global root
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $root
    if {$status} {
        fail "$deck stopped: [string range $message 0 300]"
    }
    set handle [open [file join $folder $log] r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(failed!|Error|cal: an operating point failed).*$} $text line]} {
        fail "$deck: $line"
    }
    if {[catch {figures::parse $text} pairs]} {
        fail "$deck: $pairs"
    }
    return $pairs
}

# Write the settings that the next deck reads
proc write_settings {folder lines} {
    set handle [open [file join $folder settings.spice] w]
    puts $handle "* written by bench/cal.tcl"
    puts $handle [join $lines "\n"]
    close $handle
}

# Run each leg: the calibration transient, then the operating points at its code
# d_cosim runs one analysis per process, so the operating points have their own deck.
set results {}
foreach leg $legs {
    lassign $leg name temp_cal din_one temps
    set measured [expr {[llength $temps] ? ", measure at [join $temps ", "] C" : ""}]
    puts "cal: leg $name, calibrate at $temp_cal C, DIN [expr {$din_one ? "high" : "low"}]$measured"
    write_settings $folder [list \
        ".model sar d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $root build cal_sar.vvp]\"\]" \
        ".param din_cal=\{[expr {$din_one ? "vdd" : "0"}]\}" \
        ".csparam temp_cal=$temp_cal"]
    set pairs [run_deck $folder cal.sp $name.log]
    if {[llength $temps] > 0} {
        set code [figures::one $pairs code]
        set lines [list ".csparam code_found=$code" ".csparam temp_cal=$temp_cal" ".csparam measure=[llength $temps]"]
        set index 0
        foreach temp $temps {
            lappend lines ".csparam temp_measure_$index=$temp"
            incr index
        }
        write_settings $folder $lines
        set static [run_deck $folder cal_op.sp ${name}_op.log]

        # Check that both decks drew the same mismatch
        set first [figures::one $pairs ptat_mv]
        set second [figures::one $static ptat_mv]
        if {abs($first - $second) > 0.5} {
            fail "leg $name: the PTAT cell reads $first mV in the transient and $second mV in the operating point"
        }
        set merged {}
        foreach {key value} $pairs {
            if {$key ne "ptat_mv"} {
                lappend merged $key $value
            }
        }
        dict set results $name [concat $merged $static]
    } else {
        dict set results $name $pairs
    }
}

# Print the figures of the cal bench
proc report {name value} {
    puts "$name = $value"
}

# Run a measurement script on a waveform and return its figures
proc measure {arguments} {
    global root
    if {[catch {exec tclsh [file join $root bench edges.tcl] {*}$arguments} text]} {
        error "edges.tcl $arguments: $text"
    }
    return [figures::parse $text]
}

# Take the model's parameters from the transistors at the code found, run
# both on the same PRBS7 stream and compare their swing at the load
proc model_bench {pairs} {
    global folder
    foreach name {lock_cycles code knob_v im_ma vrep_mv} {
        report $name [figures::one $pairs $name]
    }
    set code [expr {int(round([figures::one $pairs code]))}]
    set knob [figures::one $pairs knob_v]
    puts "cal: model deck at code $code, KNOB held at $knob V"
    write_settings $folder [list ".csparam code_found=$code" ".param knob_balance=$knob"]
    set block [run_deck $folder model.sp model.log]
    set handle [open [file join $folder model.log] r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^model: .*$} $text line]} {
        error "model.sp: $line"
    }

    # Read the block figures and the edges of the switch drive and the replica node
    foreach name {tail_ma vrep_mv out_zero_v out_one_v rout_ohm cout_pf vtt_v follower_gain tail_code0_ma tail_code63_ma} {
        set $name [figures::one $block $name]
        report block_$name [set $name]
    }
    set info [file join $folder model_info.txt]
    set drive [measure [list --info $info --prefix gp_ [file join $folder gp.txt]]]
    set replica [measure [list --info $info --prefix rn_ [file join $folder rn.txt]]]
    set transistor [measure [list --info $info --load 50 --errors --jitter --inverted [file join $folder far_transistor.txt]]]

    # Fit one pole to each edge, the replica's behind the drive's
    set ln4 [expr {log(4.0)}]
    set drive_edge [expr {([figures::one $drive gp_rise_ps] + [figures::one $drive gp_fall_ps]) / 2.0}]
    set replica_edge [expr {([figures::one $replica rn_rise_ps] + [figures::one $replica rn_fall_ps]) / 2.0}]
    set tau_switch [expr {$drive_edge / $ln4}]
    set tau_replica [expr {sqrt(max(1.0, pow($replica_edge / $ln4, 2) - pow($tau_switch, 2)))}]
    set load 51.31
    set vzero [expr {($out_zero_v - $vtt_v) * ($rout_ohm + $load) / $load - (1.0 - $follower_gain) * $vrep_mv * 1e-3 / 2}]
    report tau_switch_ps [format %.2f $tau_switch]
    report tau_replica_ps [format %.2f $tau_replica]
    report vzero_mv [format %.3f [expr {1000 * $vzero}]]

    # Run the model on the same stream
    write_settings $folder [list \
        ".param vdd=$::env(SIGNOFF_VDD) bitrate=1.25e9" \
        ".param itail=[expr {$tail_ma * 1e-3}] vrep=[expr {$vrep_mv * 1e-3}] vzero=$vzero gain=$follower_gain" \
        ".param rout=$rout_ohm cout=[expr {max(0.0, $cout_pf) * 1e-12}]" \
        ".param tau_switch=[expr {$tau_switch * 1e-12}] tau_replica=[expr {$tau_replica * 1e-12}]"]
    run_deck $folder model_run.sp model_run.log
    set model [measure [list --info $info --load 50 --errors --jitter --inverted [file join $folder far_model.txt]]]

    # Compare the swing at the far end over the settled ends of the longest runs
    foreach {name value} $transistor {
        report transistor_$name $value
    }
    foreach {name value} $model {
        report model_$name $value
    }
    set swing_transistor [expr {50.0 * [figures::one $transistor load_step_ma]}]
    set swing_model [expr {50.0 * [figures::one $model load_step_ma]}]
    report swing_transistor_mv [format %.2f $swing_transistor]
    report swing_model_mv [format %.2f $swing_model]
    report swing_error_pct [format %.3f [expr {100.0 * abs($swing_model - $swing_transistor) / $swing_transistor}]]
    report ddj_ps [figures::one $model ddj_ps]
}
if {[catch {
    if {$mode eq "cal"} {
        set pairs [dict get $results cal]
        foreach name {lock_cycles code knob_start_v knob_first_v sense_error_mv vpr_drift_mv ptat_mv tail_cal_ma ratio_error_pct knob_v balance_mv out_zero_v out_one_v follower_zero_ma follower_one_ma im_ma vrep_mv} {
            report $name [figures::one $pairs $name]
        }
        set code_din_one [figures::one [dict get $results din_one] code]
        report code_din_one $code_din_one
        report code_shift_lsb [expr {$code_din_one - [figures::one $pairs code]}]
    } elseif {$mode eq "drift"} {

        # Print each leg's figures, then the span over all legs
        set currents {}
        set swings {}
        foreach leg $legs {
            set name [lindex $leg 0]
            set pairs [dict get $results $name]
            report ${name}_code [figures::one $pairs code]
            set temps [figures::values $pairs temperature]
            set leg_currents [figures::values $pairs im_ma]
            set leg_swings [figures::values $pairs vrep_mv]
            if {[llength $leg_currents] != [llength [lindex $leg 3]] || [llength $leg_swings] != [llength $leg_currents]} {
                error "leg $name printed [llength $leg_currents] currents for [llength [lindex $leg 3]] temperatures"
            }
            foreach temp $temps current $leg_currents swing $leg_swings {
                set label [expr {$temp < 0 ? "cold" : "hot"}]
                report ${name}_${label}_im_ma $current
                report ${name}_${label}_vrep_mv $swing
            }
            lappend currents {*}$leg_currents
            lappend swings {*}$leg_swings
        }
        lassign [figures::span $currents] low high
        report im_low_ma $low
        report im_high_ma $high
        lassign [figures::span $swings] low high
        report vrep_low_mv $low
        report vrep_high_mv $high
    } elseif {$mode eq "model"} {
        model_bench [dict get $results cal]
    } else {

        # Run the small-signal deck at the code found and relay its figures
        set pairs [dict get $results cal]
        foreach name {lock_cycles knob_start_v knob_first_v} {
            report $name [figures::one $pairs $name]
        }
        set code [expr {int(round([figures::one $pairs code]))}]
        puts "cal: $mode deck at code $code"
        write_settings $folder [list ".csparam code_found=$code"]
        foreach {name value} [run_deck $folder $mode.sp $mode.log] {
            report $name $value
        }
        if {$mode eq "s22"} {
            set script [file join $root bench s22.tcl]
            set states {}
            foreach state {zero one} {
                lappend states $state=[file join $folder z_$state.txt]
            }
            set offcode {}
            foreach state {low_zero low_one high_zero high_one} {
                lappend offcode $state=[file join $folder z_$state.txt]
            }
            puts [exec tclsh $script {*}$states]
            puts [exec tclsh $script --total s22_offcode_db {*}$offcode]
        }
    }
} message]} {
    fail $message
}
