# Tests of scripts/merge_fingers.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_fingers.tcl]

tcltest::test merge_parallel {two fingers on the same nets become one device with their sums} -body {
    merge {
        {X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.15}
        {X1 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1.5 ps=2 w=10 l=0.15}
    }
} -result {{Xmerged0 D G S B sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=4.5 ps=6 w=20 l=0.15 nf=2}}

tcltest::test merge_flipped {a finger with drain and source swapped joins the group, its areas swapped too} -body {
    merge {
        {X0 OUT GP TAIL VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.15}
        {X1 TAIL GP OUT VSS sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=10 l=0.15}
    }
} -result {{Xmerged0 OUT GP TAIL VSS sky130_fd_pr__nfet_01v8 ad=8 pd=10 as=8 ps=10 w=20 l=0.15 nf=2}}

tcltest::test merge_apart {fingers that differ in gate or length stay apart, other lines pass through} -body {
    merge {
        {X0 D G1 S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15}
        {X1 D G2 S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15}
        {X2 D G1 S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.5}
        {X3 A B VSS sky130_fd_pr__res_high_po_0p35 l=35.4}
        {C0 A B 1.5f}
    }
} -result {{Xmerged0 D G1 S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15 nf=1} {Xmerged1 D G2 S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15 nf=1} {Xmerged2 D G1 S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.5 nf=1} {X3 A B VSS sky130_fd_pr__res_high_po_0p35 l=35.4} {C0 A B 1.5f}}

tcltest::test merge_suffix {scale suffixes are read} -body {
    merge {
        {X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2k as=3 ps=4 w=10 l=0.15}
        {X1 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=500 as=3 ps=4 w=10 l=0.15}
    }
} -result {{Xmerged0 D G S B sky130_fd_pr__nfet_01v8 ad=2 pd=2500 as=6 ps=8 w=20 l=0.15 nf=2}}

tcltest::test merge_garbled {an unreadable parameter fails} -body {
    merge {{X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=x3 ps=4 w=10 l=0.15}}
} -returnCodes error -match glob -result {*not a number: x3*}

tcltest::test merge_no_width {a finger without a width fails} -body {
    merge {{X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 l=0.15}}
} -returnCodes error -match glob -result {*no w in*}

tcltest::test merge_missing_file {a missing netlist fails} -body {
    exec tclsh [file join $root scripts merge_fingers.tcl] [file join $root build tests none.spice] [file join $root build tests merged.spice]
} -returnCodes error -match glob -result {*cannot read*}
