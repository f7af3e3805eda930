# ============================================================================
# reduce.test    time-constant reduction of extracted netlists
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project finebias complex.tcl]
source [file join $::project finebias reduce.tcl]

set folder [scratch reduce]
set finebias [file join $::project bin finebias]
set star [file join $::cases reduce_star.spice]

proc write_text {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Resistance (ohm) and capacitance (fF) of each pair left in a reduced netlist.
proc elements {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {whole kind a b value} [regexp -all -inline -line {^([RC])\d+ (\S+) (\S+) (\S+)$} $text] {
        set scale [expr {$kind eq "C" ? 1e15 : 1}]
        lappend found "$kind $a $b [format %.4g [expr {$value * $scale}]]"
    }
    return [lsort $found]
}

proc reduce {input output args} {
    run_program [info nameofexecutable] $::finebias reduce $input $output {*}$args
}

# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

test reduce-1 {a 1 fF star node goes to the star-mesh of a hand calculation, dots written as __} -body {
    set out [file join $folder star.spice]
    lassign [reduce $star $out --tau 1e-12] status output
    list $status [elements $out]
} -result {0 {{C A VSS 0.5714} {C B VSS 0.2857} {C C VSS 0.1429} {C VSS W__n4 1e+06} {R A B 3.5} {R A C 7} {R B C 14} {R C W__n4 1} {R VSS W__n4 1}}}

test reduce-2 {a time constant just above tau keeps the node, just below removes it} -body {
    set results {}
    foreach tau {5.7e-16 5.72e-16} {
        set out [file join $folder tau-$tau.spice]
        reduce $star $out --tau $tau
        lappend results [llength [lsort -unique [regexp -all -inline {W__n\d+} [elements $out]]]]
    }
    set results
} -result {2 1}

test reduce-3 {ports and device terminals stay whatever their time constant} -body {
    set out [file join $folder ports.spice]
    reduce $star $out --tau 1
    set nodes {}
    foreach line [elements $out] { lappend nodes [lindex $line 1] [lindex $line 2] }
    lsort -unique $nodes
} -result {A B C VSS}

test reduce-4 {a cross resistor just under 1e-3 of its nodes' conductance is pruned, just over is kept} -body {
    set results {}
    foreach ohms {1.2e3 8e2} {
        set text "* weak\n.subckt w A B C\nR1 A B 1\nR2 B C 1\nR3 A C $ohms\n.ends\n"
        set out [file join $folder weak-$ohms.spice]
        reduce [write_text weak-$ohms.spice $text] $out
        lappend results [elements $out]
    }
    set results
} -result {{{R A B 1} {R B C 1}} {{R A B 1} {R A C 800} {R B C 1}}}

test reduce-5 {the printed capacitance is kept whole} -body {
    lassign [reduce $star [file join $folder whole.spice] --tau 1e-12] status output
    regexp {capacitance (\S+) of (\S+) fF} $output -> kept total
    list $kept $total
} -result {1000001.0 1000001.0}

test reduce-5b {parallel fingers have their terminals joined, and a finger of another size does not} -body {
    set text [join [list "* fingers" ".subckt f D G S B" \
        "X1 D.t1 G.t1 S.t1 B sky130_fd_pr__nfet_01v8 w=10 l=0.35" \
        "X2 S.t2 G.t2 D.t2 B sky130_fd_pr__nfet_01v8 w=10 l=0.35" \
        "X3 D.t3 G.t3 S.t3 B sky130_fd_pr__nfet_01v8 w=5 l=0.35" \
        "R1 D D.t1 2" "R2 D D.t2 2" "R3 D D.t3 2" "R4 G G.t1 10" "R5 G G.t2 10" "R6 G G.t3 10" \
        "R7 S S.t1 4" "R8 S S.t2 4" "R9 S S.t3 4" ".ends" ""] \n]
    set out [file join $folder fingers-out.spice]
    lassign [reduce [write_text fingers.spice $text] $out] status output
    set channel [open $out r]
    set netlist [read $channel]
    close $channel
    list $status [regexp -all -inline -line {^X\d .*nfet_01v8} $netlist] [elements $out]
} -result {0 {{X1 D__n5 G__n7 S__n9 B sky130_fd_pr__nfet_01v8} {X2 S__n9 G__n7 D__n5 B sky130_fd_pr__nfet_01v8} {X3 D__n4 G__n6 S__n8 B sky130_fd_pr__nfet_01v8}} {{R D D__n4 2} {R D D__n5 1} {R G G__n6 10} {R G G__n7 5} {R S S__n8 4} {R S S__n9 2}}}

test reduce-5c {a device terminal 2 ohm from its port with 1 fF hands the 1 fF to the port} -body {
    set text [join [list "* lump" ".subckt l A VSS" \
        "X1 A.t1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
        "R1 A A.t1 2" "C1 A.t1 VSS 1f" "C2 A VSS 2f" ".ends" ""] \n]
    set out [file join $folder lump-out.spice]
    reduce [write_text lump.spice $text] $out
    elements $out
} -result {{C A VSS 3} {R A A__n2 2}}

test reduce-5d {joined fingers merge into one device of summed width, swapped drain and source too} -body {
    set text [join [list "* merge" ".subckt m D G S B" \
        "X1 D.t1 G.t1 S.t1 B sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35" \
        "X2 S.t2 G.t2 D.t2 B sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35" \
        "X3 D.t3 G.t3 S.t3 B sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5" \
        "R1 D D.t1 2" "R2 D D.t2 2" "R3 D D.t3 2" "R4 G G.t1 10" "R5 G G.t2 10" "R6 G G.t3 10" \
        "R7 S S.t1 4" "R8 S S.t2 4" "R9 S S.t3 4" ".ends" ""] \n]
    set out [file join $folder merge-out.spice]
    lassign [reduce [write_text merge.spice $text] $out --merge 1] status output
    set channel [open $out r]
    set netlist [read $channel]
    close $channel
    list $status [lsort [regexp -all -inline -line {^X\d .*$} $netlist]]
} -result {0 {{X1 D__n4 G__n6 S__n8 B sky130_fd_pr__nfet_01v8 w=20 l=0.35 nf=2 ad=4.35 as=2.9 pd=30.87 ps=20.58} {X3 D__n5 G__n7 S__n9 B sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29}}}

# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------
# Two extraction runs of one layout name the nodes inside a net afresh and
# write the resistors and capacitors in another order; the devices keep
# their order, which follows the layout.  The second netlist below is the
# first with its inner nodes renamed, its resistor and capacitor lines
# reversed and one resistor's ends swapped.  It holds two alike paths from A to B (W.n3 and W.n4), which
# only the tie-break tells apart, and three resistors in parallel, whose sum
# depends on its order in the last digit.

proc names_case {renames reverse} {
    set devices [list \
        "X1 A.t1 G.t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
        "X2 B.t2 G.t2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15"]
    set lines [list \
        "R1 A A.t1 1.1" "R2 B B.t2 1.3" "R3 G G.t1 7" "R4 G.t1 G.t2 3" \
        "R5 A W.n3 1" "R6 W.n3 B 1" "C1 W.n3 VSS 1n" \
        "R7 A W.n4 1" "R8 W.n4 B 1" "C2 W.n4 VSS 1n" \
        "R9 A W.n5 0.3" "R10 A W.n5 0.7" "R11 W.n5 A 0.11" "R12 W.n5 VSS 5" "C3 W.n5 VSS 2f" \
        "C4 A.t1 VSS 0.4f" "C5 B.t2 VSS 0.6f"]
    set lines [lmap line [concat $devices $lines] { string map $renames $line }]
    if {$reverse} {
        set lines [concat [lrange $lines 0 1] [lreverse [lrange $lines 2 end]]]
    }
    return [join [concat [list "* names" ".subckt n A B G VSS"] $lines [list ".ends" ""]] \n]
}

test reduce-names-1 {renamed inner nodes and reordered lines reduce to the same netlist} -body {
    set texts {}
    foreach {variant renames reverse} {
        first {} 0
        second {A.t1 A.t9 B.t2 B.t0 G.t1 G.t5 G.t2 G.t3 W.n3 W.n8 W.n4 W.n1 W.n5 W.n2 "R11 W.n2 A" "R11 A W.n2"} 1
    } {
        file mkdir [file join $folder names-$variant]
        set in [write_text names-$variant/names.spice [names_case $renames $reverse]]
        set out [file join $folder names-$variant reduced.spice]
        lassign [reduce $in $out --tau 1e-12 --merge 1] status output
        set channel [open $out r]
        lappend texts $status [read $channel]
        close $channel
    }
    list [lindex $texts 0] [lindex $texts 2] [expr {[lindex $texts 1] eq [lindex $texts 3]}] \
        [regexp -all -line {^R} [lindex $texts 1]]
} -result {0 0 1 9}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test reduce-6 {a garbled value fails with its line and writes nothing} -body {
    set out [file join $folder garbled-out.spice]
    lassign [reduce [write_text garbled.spice ".subckt g A B\nR1 A B 1x\n.ends\n"] $out] status output
    list $status [string match "*line 2*'1x' is not a value*" $output] [file exists $out]
} -result {1 1 0}

test reduce-7 {a resistor with a missing field fails} -body {
    lassign [reduce [write_text short.spice ".subckt g A B\nR1 A 1\n.ends\n"] [file join $folder short-out.spice]] status output
    list $status [string match "*3 fields, not 4*" $output]
} -result {1 1}

test reduce-8 {a missing file, an empty file and a bad tau fail} -body {
    set results {}
    foreach {input tau} [list [file join $folder none.spice] 1e-12 [write_text empty.spice ""] 1e-12 $star 0 $star abc] {
        lassign [reduce $input [file join $folder bad-out.spice] --tau $tau] status output
        lappend results $status
    }
    lappend results [file exists [file join $folder bad-out.spice]]
} -result {1 1 1 1 0}

test reduce-9 {an unknown element fails rather than being dropped} -body {
    lassign [reduce [write_text unknown.spice ".subckt g A B\nL1 A B 1n\n.ends\n"] [file join $folder unknown-out.spice]] status output
    list $status [string match "*cannot read 'L1'*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Gate anchor and the pair's gate rail
# ----------------------------------------------------------------------------

set rail [file join $::cases gate_rail.spice]

proc device_nodes {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -line "^$name (.*) sky130\\S+" $text -> nodes
    return $nodes
}

test reduce-anchor-1 {the anchor gives g to CIN's terminal and g__label to the labelled star} -body {
    set out [file join $folder anchored.spice]
    lassign [reduce $rail $out --tau 1e-18 --anchor g=sky130_fd_pr__cap_mim_m3_1] status
    list $status [device_nodes $out X1] [device_nodes $out X2] \
        [lsearch -inline -all -regexp [elements $out] {g__label}]
} -result {0 {g RF} {vb g__n11 VSS} {{C VSS g__label 5} {R g g__label 40} {R g__label g__n2 60} {R g__label g__n3 60}}}

test reduce-anchor-2 {a port, a model on no node of the net, one on two nodes, or a garbled anchor fails} -body {
    set two [write_text two_caps.spice [string map {"R6 " "X7 g__m2 RF sky130_fd_pr__cap_mim_m3_1 l=30 w=30\nR6 "} \
        [read [set channel [open $rail r]]]]]
    close $channel
    set results {}
    foreach {input anchor} [list $rail RF=sky130_fd_pr__cap_mim_m3_1 $rail g=nokit_cap $two g=sky130_fd_pr__cap_mim_m3_1 $rail g] {
        set out [file join $folder bad_anchor.spice]
        file delete $out
        lassign [reduce $input $out --anchor $anchor] status message
        lappend results $status $message [file exists $out]
    }
    join $results \n
} -result [join {
    1 {finebias: RF is a port, whose node the testbench drives} 0
    1 {finebias: 0 nodes of net g meet a nokit_cap, not 1} 0
    1 {finebias: 2 nodes of net g meet a sky130_fd_pr__cap_mim_m3_1, not 1} 0
    1 {finebias: the anchor is 'g', not NET=MODEL} 0
} \n]

test reduce-rail-1 {the pair's gate rail against a hand calculation, fingers joined} -body {
    format %.4f [::finebias::reduce::pair_gate_ohms $rail]
} -result 80.0000

test reduce-rail-2 {gates on one node give 0 ohm, and a pair that cannot be found fails} -body {
    set joined [write_text joined.spice [string map {g__m2 g__m1a} [read [set channel [open $rail r]]]]]
    close $channel
    set lone [write_text lone.spice [regsub -line {^X5 .*$} [read [set channel [open $rail r]]] ""]]
    close $channel
    set apart [write_text apart.spice [regsub -line {^R[56] .*$} [regsub -line {^R5 .*$} [read [set channel [open $rail r]]] ""] ""]]
    close $channel
    list [::finebias::reduce::pair_gate_ohms $joined] \
        [catch {::finebias::reduce::pair_gate_ohms $lone} message] [string map [list $lone LONE] $message] \
        [catch {::finebias::reduce::pair_gate_ohms $apart} message] [string map [list $apart APART] $message] \
        [catch {::finebias::reduce::pair_gate_ohms [file join $folder none.spice]} message]
} -result {0.0 1 {LONE: no nfet with its drain on IFN} 1 {APART: no wiring joins the gates of the pair} 1}

file delete -force $folder
cleanupTests
