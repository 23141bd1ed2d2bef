# rasdrv drawn core

# Coordinates are Magic internal units of 5 nm unless a name ends in _um.
set build build/layout
file mkdir $build [file join $build scratch]
snap internal
drc off
load core -silent

proc units {micron} {
    return [expr {int(round($micron * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Read a generated device back as rectangles by layer, relative to its box
proc shapes {instance} {
    global build
    set definition [instance list celldef $instance]
    if {![info exists ::shape_cache($definition)]} {
        load scratch_$definition -silent
        box values 0 0 0 0
        getcell $definition
        flatten flat_$definition
        load flat_$definition -silent
        save [file join $build scratch flat_$definition]
        load core -silent
        set handle [open [file join $build scratch flat_$definition.mag] r]
        set layer ""
        set found [dict create]
        set left 1e9
        set bottom 1e9
        foreach line [split [read $handle] \n] {
            if {[regexp {^<< (\S+) >>} $line -> name]} {
                set layer $name
            } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
                dict lappend found $layer [list $x1 $y1 $x2 $y2]
                set left [expr {min($left, $x1)}]
                set bottom [expr {min($bottom, $y1)}]
            }
        }
        close $handle
        set relative [dict create]
        dict for {name list} $found {
            foreach r $list {
                lassign $r x1 y1 x2 y2
                dict lappend relative $name [list [expr {$x1 - $left}] [expr {$y1 - $bottom}] [expr {$x2 - $left}] [expr {$y2 - $bottom}]]
            }
        }
        set ::shape_cache($definition) $relative
    }
    select cell $instance
    lassign [box values] x0 y0
    set placed [dict create]
    dict for {name list} $::shape_cache($definition) {
        foreach r $list {
            lassign $r x1 y1 x2 y2
            dict lappend placed $name [list [expr {$x1 + $x0}] [expr {$y1 + $y0}] [expr {$x2 + $x0}] [expr {$y2 + $y0}]]
        }
    }
    return $placed
}

# Place a kit device with its lower-left corner at x, y, mirrored left to right if asked
proc device {instance type x y parameters {mirror 0}} {
    box values $x $y $x $y
    magic::gencell sky130::$type $instance {*}$parameters
    select cell $instance
    if {$mirror} {
        sideways
        select cell $instance
    }
    move to $x $y
    select cell $instance
    set ::box($instance) [box values]
    set ::shape($instance) [shapes $instance]
    if {$mirror} {
        lassign $::box($instance) bx1 by1 bx2 by2
        set flipped [dict create]
        dict for {layer list} $::shape($instance) {
            foreach r $list {
                lassign $r x1 y1 x2 y2
                dict lappend flipped $layer [list [expr {$bx1 + $bx2 - $x2}] $y1 [expr {$bx1 + $bx2 - $x1}] $y2]
            }
        }
        set ::shape($instance) $flipped
    }
    return [lindex $::box($instance) 2]
}

proc sorted_by_x {list} {
    return [lsort -integer -index 0 $list]
}

# Tracks and trunks
set tracks {}
set vias {}

# Tracks are drawn at the end, each only as far as its last via
proc track {net y1 y2 x1 x2} {
    lappend ::tracks [list $net $y1 $y2 $x1 $x2]
}

proc find_track {net region row} {
    foreach t $::region($row,$region) {
        if {[lindex $t 0] eq $net} {
            return $t
        }
    }
    return {}
}

# Stack tracks upward from y, return the top
proc lay_tracks {row region list y x1 x2} {
    set ::region($row,$region) {}
    foreach {net width_um} $list {
        set top [expr {$y + [units $width_um]}]
        track $net $y $top $x1 $x2
        lappend ::region($row,$region) [list $net $y $top]
        set y [expr {$top + [units 0.4]}]
    }
    return $y
}

# Spread tracks evenly over a span
proc spread_tracks {row region list y1 y2 x1 x2} {
    set ::region($row,$region) {}
    set count [expr {[llength $list] / 2}]
    set total 0
    foreach {net width_um} $list {
        incr total [units $width_um]
    }
    set gap [expr {($y2 - $y1 - $total) / ($count + 1)}]
    if {$gap < [units 0.3]} {
        error "tracks of $row do not fit over the devices"
    }
    set y [expr {$y1 + $gap}]
    foreach {net width_um} $list {
        set top [expr {$y + [units $width_um]}]
        track $net $y $top $x1 $x2
        lappend ::region($row,$region) [list $net $y $top]
        set y [expr {$top + $gap}]
    }
}

# Via on a track, metal1 widened around it so the surround holds on narrow stripes
proc via1_on {x1 x2 y1 y2} {
    set centre [expr {($x1 + $x2) / 2}]
    set half [expr {max(26, ($x2 - $x1) / 2)}]
    rect metal1 [expr {$centre - $half}] [expr {$y1 - 8}] [expr {$centre + $half}] [expr {$y2 + 8}]
    rect via1 [expr {$centre - $half}] $y1 [expr {$centre + $half}] $y2
    lappend ::vias [list [expr {$centre + $half}] $y1 $y2]
}

# Vertical metal1 from a pad to a track with a via on the track
proc jog {x1 x2 from_y track} {
    lassign $track net y1 y2
    rect metal1 $x1 [expr {min($from_y, $y1 - 8)}] $x2 [expr {max($from_y, $y2 + 8)}]
    via1_on $x1 $x2 $y1 $y2
}

# Connect a transistor's stripes, gates and guard ring to the tracks of its row
proc wire_mos {instance row even odd gate ring} {
    set s $::shape($instance)
    set stripes [sorted_by_x [dict get $s ndiffc]]
    set low 1e9
    set high -1e9
    set index 0
    foreach r $stripes {
        lassign $r x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        set net [expr {$index % 2 == 0 ? $even : $odd}]
        set centre [expr {($x1 + $x2) / 2}]
        set hits 0
        foreach t $::region($row,over) {
            lassign $t name ty1 ty2
            if {$name eq $net} {
                if {$ty1 < $y1 || $ty2 > $y2} {
                    error "track $name ($ty1 $ty2) misses the stripes of $instance ($y1 $y2)"
                }
                via1_on [expr {$centre - 26}] [expr {$centre + 26}] $ty1 $ty2
                incr hits
            }
        }
        if {$hits == 0} {
            error "no $net track over $instance"
        }
        incr index
    }

    # Gate bars above and below the channel
    set middle [expr {($low + $high) / 2}]
    set top {}
    set bottom {}
    foreach r [dict get $s polycont] {
        if {[lindex $r 1] > $middle} {
            lappend top $r
        } else {
            lappend bottom $r
        }
    }
    set fingers [expr {[llength $stripes] - 1}]
    set staggered [expr {[llength $top] < $fingers || [llength $bottom] < $fingers}]
    set joined 0
    foreach {side pads region} [list above $top above below $bottom below] {
        if {[llength $pads] == 0} {
            continue
        }
        set t [find_track $gate $region $row]
        if {$t eq {}} {
            if {$staggered} {
                error "$instance needs a $gate track $side the row"
            }
            continue
        }
        set pads [sorted_by_x $pads]
        set x1 [expr {[lindex $pads 0 0] - 12}]
        set x2 [expr {[lindex $pads end 2] + 12}]
        set y1 [expr {[lindex $pads 0 1] - 6}]
        set y2 [expr {[lindex $pads 0 3] + 6}]
        rect metal1 $x1 $y1 $x2 $y2
        set from [expr {$side eq "above" ? $y2 : $y1}]
        jog $x1 [expr {$x1 + 58}] $from $t
        incr joined
    }
    if {$joined == 0} {
        error "gate of $instance reaches no $gate track"
    }

    # Guard ring sides to the ring's net
    if {$ring ne ""} {
        wire_ring $instance $row $ring
    }
}

proc wire_ring {instance row net} {
    set sides {}
    foreach r [dict get $::shape($instance) psubdiffcont] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {
            lappend sides $r
        }
    }
    foreach r $sides {
        lassign $r x1 y1 x2 y2
        set x1 [expr {$x1 - 6}]
        set x2 [expr {$x2 + 6}]
        set t [find_track $net over $row]
        if {$t ne {}} {
            via1_on $x1 $x2 [lindex $t 1] [lindex $t 2]
            continue
        }
        foreach {region from} [list above $y2 below $y1] {
            set t [find_track $net $region $row]
            if {$t ne {}} {
                jog $x1 $x2 $from $t
                break
            }
        }
        if {$t eq {}} {
            error "no $net track for the ring of $instance"
        }
    }
}

# Resistor pads, bottom first
proc pads {instance} {
    set list [lsort -integer -index 1 [dict get $::shape($instance) viali]]
    if {[llength $list] != 2} {
        error "$instance has [llength $list] pads"
    }
    return $list
}

proc pad_at {instance end} {
    lassign [pads $instance] bottom top
    return [expr {$end eq "top" ? $top : $bottom}]
}

# Metal1 link between two resistor ends at the same height
proc link {first second end} {
    set a [pad_at $first $end]
    set b [pad_at $second $end]
    rect metal1 [expr {[lindex $a 0] - 6}] [expr {[lindex $a 1] - 6}] [expr {[lindex $b 2] + 6}] [expr {[lindex $a 3] + 6}]
}

# Link a numbered resistor chain, bottom and top ends in turn
proc chain {prefix count} {
    for {set n 1} {$n < $count} {incr n} {
        link $prefix$n $prefix[expr {$n + 1}] [expr {$n % 2 ? "bottom" : "top"}]
    }
}

proc terminal {instance end row net} {
    set p [pad_at $instance $end]
    lassign $p x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2}]
    set region [expr {$end eq "top" ? "above" : "below"}]
    set t [find_track $net $region $row]
    if {$t eq {}} {
        error "no $net track $region $row for $instance"
    }
    jog [expr {$centre - 29}] [expr {$centre + 29}] [expr {$end eq "top" ? $y2 : $y1}] $t
}

# Rows of transistors of one finger width, from the bottom of their lower tracks
proc track_depth {list} {
    set depth 0
    foreach {net width_um} $list {
        incr depth [expr {[units $width_um] + [units 0.4]}]
    }
    return $depth
}

# Place a row's devices from the left, each entry {instance type parameters gap_um}, and return the next free x
proc place_row {devices base spacing_um} {
    set x $::row_left
    foreach spec $devices {
        lassign $spec instance type parameters gap_um
        if {$gap_um ne ""} {
            incr x [units $gap_um]
        }
        set x [expr {[device $instance $type $x $base $parameters] + [units $spacing_um]}]
    }
    return $x
}

proc mos_row {row y devices below over above} {
    set base [expr {$y + [track_depth $below] + [units 0.4]}]
    set x [place_row $devices $base 0.6]
    set placed [lmap spec $devices {lindex $spec 0}]
    set ::row_right($row) [expr {$x + [units 2.5]}]
    set stripes [dict get $::shape([lindex $placed 0]) ndiffc]
    set low [lindex [lsort -integer -index 1 $stripes] 0 1]
    set high [lindex [lsort -integer -index 3 $stripes] end 3]
    set top 0
    foreach instance $placed {
        set top [expr {max($top, [lindex $::box($instance) 3])}]
    }
    spread_tracks $row over $over $low $high $::trunk_right $::row_right($row)
    lay_tracks $row below $below $y $::trunk_right $::row_right($row)
    return [lay_tracks $row above $above [expr {$top + [units 0.4]}] $::trunk_right $::row_right($row)]
}

# Rows of resistors
proc resistor_row {row y devices below above} {
    set base [expr {$y + [track_depth $below] + [units 0.6]}]
    set x [place_row $devices $base 0.5]
    set top 0
    foreach spec $devices {
        set top [expr {max($top, [lindex $::box([lindex $spec 0]) 3])}]
    }
    set ::row_right($row) [expr {$x + [units 0.5]}]
    lay_tracks $row below $below $y $::trunk_right $::row_right($row)
    return [lay_tracks $row above $above [expr {$top + [units 0.6]}] $::trunk_right $::row_right($row)]
}

# Deep n-well under a follower, its ring tied to VDD through the row's track
proc isolate {instance row vdd} {
    lassign $::box($instance) x1 y1 x2 y2
    set hole [units 0.5]
    set ring [units 1.5]
    set hx1 [expr {$x1 - $hole}]
    set hy1 [expr {$y1 - $hole}]
    set hx2 [expr {$x2 + $hole}]
    set hy2 [expr {$y2 + $hole}]
    set dnwell [units 1.1]
    rect dnwell [expr {$hx1 - $dnwell}] [expr {$hy1 - $dnwell}] [expr {$hx2 + $dnwell}] [expr {$hy2 + $dnwell}]
    rect nwell [expr {$hx1 - $ring}] [expr {$hy1 - $ring}] [expr {$hx2 + $ring}] $hy1
    rect nwell [expr {$hx1 - $ring}] $hy2 [expr {$hx2 + $ring}] [expr {$hy2 + $ring}]
    rect nwell [expr {$hx1 - $ring}] $hy1 $hx1 $hy2
    rect nwell $hx2 $hy1 [expr {$hx2 + $ring}] $hy2

    # Tap along the two sides only, so the gate straps cross the ends on metal1
    set inner [units 0.5]
    set outer [units 1.0]
    rect nsubdiff [expr {$hx1 - $outer}] [expr {$hy1 - $outer}] [expr {$hx2 + $outer}] [expr {$hy1 - $inner}]
    rect nsubdiff [expr {$hx1 - $outer}] [expr {$hy2 + $inner}] [expr {$hx2 + $outer}] [expr {$hy2 + $outer}]
    foreach {a b} [list [expr {$hx1 - $outer}] [expr {$hx1 - $inner}] [expr {$hx2 + $inner}] [expr {$hx2 + $outer}]] {
        rect nsubdiff $a [expr {$hy1 - $outer}] $b [expr {$hy2 + $outer}]
        set centre [expr {($a + $b) / 2}]
        rect nsubdiffcont [expr {$centre - 17}] $hy1 [expr {$centre + 17}] $hy2
        rect locali [expr {$centre - 17}] [expr {$hy1 - 16}] [expr {$centre + 17}] [expr {$hy2 + 16}]
        rect viali [expr {$centre - 17}] $hy1 [expr {$centre + 17}] $hy2
        rect metal1 [expr {$centre - 29}] [expr {$hy1 - 12}] [expr {$centre + 29}] [expr {$hy2 + 12}]
        set t [find_track $vdd over $row]
        via1_on [expr {$centre - 29}] [expr {$centre + 29}] [lindex $t 1] [lindex $t 2]
    }
}

# MIM capacitor at the left, mirrored so its plates reach the trunks on metal4 and metal5
set straps {}

proc capacitor {instance x y w_um l_um top bottom} {
    device $instance sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w_um l $l_um] 1
    set s $::shape($instance)
    lassign [lindex [dict get $s mimcapcontact] 0] px1 py1 px2 py2
    set centre [expr {($py1 + $py2) / 2}]
    lappend ::straps [list metal4 $top [expr {$centre - [units 0.5]}] [expr {$centre + [units 0.5]}] $px2]

    # Bottom plate from the via column, lifted above the plate
    set column [lindex [sorted_by_x [dict get $s via3]] 0]
    lassign $column vx1 vy1 vx2 vy2
    lassign $::box($instance) bx1 by1 bx2 by2
    set lift [expr {$by2 + [units 2.0]}]
    set pad [expr {$vx1 - 16}]
    rect metal4 $pad $vy1 [expr {$vx2 + 16}] [expr {$lift + [units 1.6]}]
    rect metal4 $pad $lift [expr {$pad + [units 1.6]}] [expr {$lift + [units 1.6]}]
    rect via4 [expr {$pad + [units 0.2]}] [expr {$lift + [units 0.2]}] [expr {$pad + [units 1.4]}] [expr {$lift + [units 1.4]}]
    rect metal5 $pad $lift [expr {$pad + [units 1.6]}] [expr {$lift + [units 1.6]}]
    lappend ::straps [list metal5 $bottom $lift [expr {$lift + [units 1.6]}] $pad]
    set ::cap_right [expr {max($::cap_right, $bx2)}]
    return [expr {$lift + [units 1.6]}]
}

# Trunks, one vertical metal3 line a net at the left
proc trunks {x list} {
    foreach {net width_um} $list {
        set ::trunk($net) [list $x [expr {$x + [units $width_um]}]]
        set x [expr {$x + [units $width_um] + [units 0.6]}]
    }
    set ::trunk_right [expr {$x + [units 1.0]}]
    set ::row_left [expr {$::trunk_right + [units 2.0]}]
}

proc finish_trunks {ports} {
    foreach net [array names ::trunk] {
        set low($net) 1e9
        set high($net) -1e9
    }
    foreach t $::tracks {
        lassign $t net y1 y2 x1 x2
        if {![info exists ::trunk($net)]} {
            error "no trunk for $net"
        }
        set end 0
        foreach v $::vias {
            lassign $v vx vy1 vy2
            if {$vy1 >= $y1 && $vy2 <= $y2 && $vx <= $x2} {
                set end [expr {max($end, $vx)}]
            }
        }
        if {$end == 0} {
            error "a $net track joins nothing"
        }
        lassign $::trunk($net) tx1 tx2
        rect metal2 [expr {$tx1 - [units 0.2]}] $y1 [expr {$end + [units 0.3]}] $y2
        rect via2 [expr {$tx1 + 6}] [expr {$y1 + 10}] [expr {$tx2 - 6}] [expr {$y2 - 10}]
        set low($net) [expr {min($low($net), $y1)}]
        set high($net) [expr {max($high($net), $y2)}]
    }
    foreach s $::straps {
        lassign $s layer net y1 y2 x2
        lassign $::trunk($net) tx1 tx2
        set centre [expr {($tx1 + $tx2) / 2}]
        if {$layer eq "metal4"} {
            rect metal4 $x2 $y1 [expr {$tx2 + [units 0.3]}] $y2
            rect via3 [expr {$tx1 + 6}] [expr {$y1 + 2}] [expr {$tx2 - 6}] [expr {$y2 - 2}]
        } else {
            set left [expr {$centre - [units 0.8]}]
            rect metal5 $x2 $y1 [expr {$left + [units 1.6]}] $y2
            rect via4 [expr {$left + [units 0.2]}] [expr {$y1 + [units 0.2]}] [expr {$left + [units 1.4]}] [expr {$y2 - [units 0.2]}]
            rect metal4 [expr {min($left, $tx1)}] $y1 [expr {max($left + [units 1.6], $tx2)}] $y2
            rect via3 [expr {$tx1 + 6}] [expr {$y1 + [units 0.2]}] [expr {$tx2 - 6}] [expr {$y2 - [units 0.2]}]
        }
        set low($net) [expr {min($low($net), $y1)}]
        set high($net) [expr {max($high($net), $y2)}]
    }
    foreach net [array names ::trunk] {
        if {$low($net) > $high($net)} {
            error "trunk $net joins nothing"
        }
        lassign $::trunk($net) tx1 tx2
        rect metal3 $tx1 [expr {$low($net) - [units 0.3]}] $tx2 [expr {$high($net) + [units 0.3]}]
        set ::trunk_span($net) [list $low($net) $high($net)]
    }

    # Label the ports on their trunks, in the schematic's order
    set index 0
    foreach net $ports {
        lassign $::trunk($net) tx1 tx2
        lassign $::trunk_span($net) y1 y2
        box values $tx1 $y1 $tx2 [expr {$y1 + [units 0.3]}]
        label $net c metal3
        port make [incr index]
    }
}

# Capacitors in one column at the left
set cap_right 0
set y 0
foreach {instance size top bottom} {
    xcf1 16 TAILF VSS xcf2 16 TAILF VSS xcf3 16 TAILF VSS xcf4 16 TAILF VSS
    xco 24 OUTF VSS xcs 8.5 SRF VSS xcff 10 RN S1N xcbal 10 VDD S1P
} {
    set y [expr {[capacitor $instance 0 $y $size $size $top $bottom] + [units 2.0]}]
}

# Trunks
trunks [expr {$cap_right + [units 3.0]}] {
    VSS 3.0 VDD 3.0 VTT 2.0 OUT 3.0 DUMMY 2.0 TAIL 2.0 RN 1.0 GP 1.5 GN 1.5
    S1P 0.8 S1N 0.8 VPR 0.8 TB 0.8 TR 0.8 RDRN 0.8 RTAIL 1.0 NF 0.8 KNOB 0.8
    KS 0.8 CASG 0.8 SDRN 0.8 SENSE 0.8 TAILF 0.8 OUTF 0.8 SRF 0.8 SR 0.8
    RG 0.8 RGR 0.8 PWELL 0.8 PWELLR 0.8
}

# Tail row, common centroid: dummies at the ends, sense and replica units at the centre
set unit {w 30 l 0.5 nf 16 guard 1 viagl 100 viagr 100}
set nfet sky130_fd_pr__nfet_01v8
set tail_row {}
set tail_nets {}
lappend tail_row [list xtail_dummy1 $nfet $unit]
lappend tail_nets {xtail_dummy1 VSS VSS VSS VSS}
foreach n {1 2 3 4} {
    lappend tail_row [list xtail$n $nfet $unit]
    lappend tail_nets [list xtail$n VSS TAIL TB VSS]
}
lappend tail_row [list xsense $nfet $unit] [list xrtail $nfet $unit]
lappend tail_nets {xsense VSS SDRN TB VSS} {xrtail VSS RTAIL TR VSS}
lappend tail_row [list xrdiode $nfet {w 30 l 0.5 nf 4 guard 1 viagl 100 viagr 100}]
lappend tail_nets {xrdiode VSS RDRN TR VSS}
foreach n {5 6 7 8} {
    lappend tail_row [list xtail$n $nfet $unit]
    lappend tail_nets [list xtail$n VSS TAIL TB VSS]
}
lappend tail_row [list xtail_dummy2 $nfet $unit]
lappend tail_nets {xtail_dummy2 VSS VSS VSS VSS}
set y [mos_row tail 0 $tail_row {} {
    VSS 1.5 TAIL 1.5 SDRN 0.8 VSS 1.5 TAIL 1.5 RTAIL 0.8 VSS 1.5 TAIL 1.5 RDRN 0.8
} {TB 0.8 TR 0.8 VSS 0.8}]
foreach spec $tail_nets {
    wire_mos {*}[linsert $spec 1 tail]
}

# Switch row, replica switches between the main switch pieces and the replica copy at the centre
set piece {w 10 l 0.18 nf 24 guard 1 viagl 100 viagr 100}
set quarter {w 10 l 0.18 nf 6 guard 1 viagl 100 viagr 100}
set switch_row {}
set switch_nets {}
foreach {kind n} {O 1 D 1 A 1 B 1 O 2 D 2 A 2 B 2 C {} B 3 A 3 D 3 O 3 B 4 A 4 D 4 O 4} {
    switch $kind {
        O {set spec [list xsw_out$n $nfet $piece]; set nets [list xsw_out$n TAIL OUT GP VSS]}
        D {set spec [list xsw_dum$n $nfet $piece]; set nets [list xsw_dum$n TAIL DUMMY GN VSS]}
        A {set spec [list xrsw_a$n $nfet $quarter]; set nets [list xrsw_a$n RTAIL RN GP VSS]}
        B {set spec [list xrsw_b$n $nfet $quarter]; set nets [list xrsw_b$n RTAIL VDD GN VSS]}
        C {set spec [list xrcopy $nfet $quarter]; set nets [list xrcopy RDRN TR VPR VSS]}
    }
    lappend switch_row $spec
    lappend switch_nets $nets
}
set y [mos_row switch [expr {$y + [units 1.0]}] $switch_row {GP 0.8 GN 0.8 VPR 0.6} {
    TAIL 1.5 OUT 1.5 RTAIL 0.6 DUMMY 1.5 RN 0.6 VDD 0.6 TR 0.4 RDRN 0.4
} {GP 0.8 GN 0.8 VPR 0.6 VSS 0.8}]
foreach spec $switch_nets {
    wire_mos {*}[linsert $spec 1 switch]
}

# Short resistors: dummy legs at the ends, Rrep chains between, degeneration and follower gates
set high_po sky130_fd_pr__res_high_po
set resistors {}
foreach n {1 2 3} {
    lappend resistors [list xrd$n ${high_po}_5p73 {w 5.73 l 3.05 guard 0}]
}
foreach chain {1 2 3 4 5 6 7 8 9} {
    foreach segment {a b c d} {
        lappend resistors [list xrrep$chain$segment ${high_po}_1p41 {w 1.41 l 2.3 guard 0}]
    }
}
foreach n {4 5 6 7} {
    lappend resistors [list xrd$n ${high_po}_5p73 {w 5.73 l 3.05 guard 0}]
}
lappend resistors [list xrdeg ${high_po}_5p73 {w 5.73 l 1.45 guard 0} 2.0]
lappend resistors [list xrgf ${high_po}_5p73 {w 5.73 l 5.85 guard 0} 2.0]
foreach n {1 2 3} {
    lappend resistors [list xrgr$n ${high_po}_1p41 {w 1.41 l 3.45 guard 0} [expr {$n == 1 ? 2.0 : ""}]]
}
set y [resistor_row short [expr {$y + [units 1.0]}] $resistors {DUMMY 1.0 VSS 0.8 RG 0.6 RGR 0.6} {
    VDD 1.0 RN 0.8 VTT 1.0 KS 0.6
}]
foreach n {1 2 3 4 5 6 7} {
    terminal xrd$n top short VTT
    terminal xrd$n bottom short DUMMY
}
foreach chain {1 2 3 4 5 6 7 8 9} {
    terminal xrrep${chain}a top short VDD
    link xrrep${chain}a xrrep${chain}b bottom
    link xrrep${chain}b xrrep${chain}c top
    link xrrep${chain}c xrrep${chain}d bottom
    terminal xrrep${chain}d top short RN
}
terminal xrdeg top short KS
terminal xrdeg bottom short VSS
terminal xrgf top short RN
terminal xrgf bottom short RG
terminal xrgr1 top short RN
chain xrgr 3
terminal xrgr3 bottom short RGR

# Follower row: knob and cascode, then each follower in its own deep n-well
set y [mos_row follower [expr {$y + [units 3.0]}] [list \
    [list xknob $nfet {w 10 l 0.6 nf 8 guard 1 viagl 100 viagr 100}] \
    [list xcas $nfet {w 10 l 0.18 nf 12 guard 1 viagl 100 viagr 100}] \
    [list xmf $nfet {w 10 l 0.15 nf 24 guard 1 viagl 100 viagr 100} 7.0] \
    [list xmrf $nfet {w 10 l 0.15 nf 3 guard 1 viagl 100 viagr 100} 9.0] \
] {RG 0.8 RGR 0.6 CASG 0.6} {
    VDD 0.8 OUT 1.2 SR 0.6 RN 0.6 KS 0.6 SENSE 0.6 SDRN 0.6 PWELL 0.6 PWELLR 0.6
} {RG 0.8 RGR 0.6 KNOB 0.6 CASG 0.6 VSS 0.8}]
wire_mos xknob follower KS RN KNOB VSS
wire_mos xcas follower SDRN SENSE CASG VSS
wire_mos xmf follower VDD OUT RG PWELL
wire_mos xmrf follower VDD SR RGR PWELLR
isolate xmf follower VDD
isolate xmrf follower VDD

# Sink row, the replica's sink at the centre
set sink {w 25 l 1 nf 1 guard 1 viagl 100 viagr 100}
set sinks {}
foreach n {1 2 3 4 r 5 6 7 8} {
    lappend sinks [list xsk$n $nfet $sink]
}
set y [mos_row sink [expr {$y + [units 3.0]}] $sinks {} {
    VSS 1.2 OUT 1.2 SR 0.6 VSS 1.2 OUT 1.2
} {NF 0.6}]
foreach n {1 2 3 4 5 6 7 8} {
    wire_mos xsk$n sink VSS OUT NF VSS
}
wire_mos xskr sink VSS SR NF VSS

# Long resistors: the OUT and SR dividers, the p-well bias and the tail filter
set resistors {}
foreach n {1 2 3} {
    lappend resistors [list xro$n ${high_po}_0p35 {w 0.35 l 35.4 guard 0}]
}
for {set n 1} {$n <= 24} {incr n} {
    lappend resistors [list xrs$n ${high_po}_0p35 {w 0.35 l 35.4 guard 0} [expr {$n == 1 ? 2.0 : ""}]]
}
lappend resistors [list xrpw ${high_po}_0p35 {w 0.35 l 35.4 guard 0} 2.0]
for {set n 1} {$n <= 8} {incr n} {
    lappend resistors [list xrpwr$n ${high_po}_0p35 {w 0.35 l 35.4 guard 0} [expr {$n == 1 ? 2.0 : ""}]]
}
lappend resistors [list xrf ${high_po}_0p35 {w 0.35 l 4.4 guard 0} 2.0]
set y [resistor_row long [expr {$y + [units 1.0]}] $resistors {VSS 0.8 TAILF 0.6 PWELL 0.6} {
    OUT 0.8 OUTF 0.6 SR 0.6 SRF 0.6 VSS 0.8 TAIL 0.8 PWELLR 0.6
}]
terminal xro1 top long OUT
link xro1 xro2 bottom
link xro2 xro3 top
terminal xro2 top long OUTF
terminal xro3 bottom long VSS
terminal xrs1 top long SR
chain xrs 24
terminal xrs16 top long SRF
terminal xrs24 top long VSS
terminal xrpw top long OUT
terminal xrpw bottom long PWELL
terminal xrpwr1 top long PWELLR
chain xrpwr 8
terminal xrpwr8 top long SR
terminal xrf top long TAIL
terminal xrf bottom long TAILF

# Trunks and ports
finish_trunks {GP GN S1P S1N VPR OUT VTT TB TAILF TR NF PWELL PWELLR KNOB CASG SDRN SENSE OUTF SRF VDD VSS}

# Write the layout
select top cell
cd $build
save core
gds write core.gds
quit -noprompt
