# ============================================================================
# check_rules.test    guard ring and deep n-well check
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch check_rules]
set check [file join $::project layout check_rules.py]

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE names no Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# The cases are written once for the file.  When that fails, every test that
# needs them fails with the reason.
set cases_failed [catch {
    lassign [run_program [python] [file join $::cases rule_cases.py] $folder] status output
    if {$status} { error "rule_cases.py failed: $output" }
} cases_error]

proc case {name} {
    if {$::cases_failed} { error $::cases_error }
    return [file join $::folder $name]
}

proc check {args} {
    run_program [python] $::check {*}$args
}

proc figures {output} {
    regexp -all -inline -line {^\w+ = \S+$} $output
}

proc expected {name} {
    set channel [open [case $name.expected] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# A mixer case, or a block case in mixer_bias, held against the figures that
# rule_cases.py expects of it.
proc judged {name status output} {
    set found [list $status [figures $output]]
    set wanted [list 0 [expected $name]]
    if {$found ne $wanted} {
        return "$name: status and figures {$found}, not {$wanted}"
    }
    return "$name ok"
}

proc quad {name} {
    judged $name {*}[check --mixer [case $name.gds] --bias none --wells [case $name.spice]]
}

proc block {name} {
    judged $name {*}[check --mixer none --bias [case $name.gds]]
}

proc lines_of {name pattern} {
    lassign [check --mixer [case $name.gds] --bias none --wells [case $name.spice]] status output
    regexp -all -inline -line $pattern $output
}

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

test check_rules-1 {a closed ring contacted to metal1 is found} -body {
    block ring_closed
} -result {ring_closed ok}

test check_rules-2 {a ring with a gap on one side is not a ring} -body {
    lassign [check --mixer none --bias [case ring_gap.gds]] status output
    list [judged ring_gap $status $output] [regexp -inline -line {^mixer_bias ring round the block: .*$} $output]
} -result {{ring_gap ok} {{mixer_bias ring round the block: missing (an open p+ tap ring)}}}

test check_rules-3 {a ring with no contact to metal1 is not found} -body {
    list [block ring_no_mcon] [block ring_bare]
} -result {{ring_no_mcon ok} {ring_bare ok}}

test check_rules-4 {an open guard ring round one deep n-well is missed} -body {
    list [quad guard_open] [lines_of guard_open {^mixer ring round M1B: .*$}]
} -result {{guard_open ok} {{mixer ring round M1B: missing (an open p+ tap ring)}}}

# ----------------------------------------------------------------------------
# Deep n-wells
# ----------------------------------------------------------------------------

test check_rules-5 {the whole quad passes, also away from the origin} -body {
    list [quad quad] [quad quad_moved]
} -result {{quad ok} {quad_moved ok}}

test check_rules-6 {a deep n-well without its n-well ring is reported} -body {
    list [quad no_nwell_ring] [lines_of no_nwell_ring {^mixer well M1A: .*$}]
} -result [list {no_nwell_ring ok} \
    {{mixer well M1A: no n-well ring (bulk LOP, p-well 64.0000 um2, 32.000 um)}}]

test check_rules-7 {an n-well ring with a gap is reported} -body {
    list [quad nwell_open] [lines_of nwell_open {^mixer well M2B: .*$}]
} -result [list {nwell_open ok} \
    {{mixer well M2B: n-well ring open (bulk LON, p-well 36.6000 um2, 26.000 um)}}]

test check_rules-8 {an n-well ring with no path to VDD is reported} -body {
    list [quad no_vdd] [lines_of no_vdd {^mixer well M2A: .*$}]
} -result [list {no_vdd ok} \
    {{mixer well M2A: n-well ring not joined to VDD (bulk LON, p-well 36.0000 um2, 24.000 um)}}]

test check_rules-9 {a deep n-well holding two bulk nets is reported} -body {
    list [quad two_bulk] [lines_of two_bulk {^mixer deep n-well at .*$}]
} -result [list {two_bulk ok} \
    {{mixer deep n-well at (-14.000, 6.000): 2 bulk nets LOP, VSS (bulk unknown, p-well 36.0000 um2, 24.000 um)}}]

# ----------------------------------------------------------------------------
# Centroids and p-well figures
# ----------------------------------------------------------------------------
# The hand calculations of the centroids are next to the cases in
# rule_cases.py.

test check_rules-10 {gate centroids of shifted and unequal cross-quads, dummies left out} -body {
    list [quad shift_m1] [quad shift_m2] [quad weighted]
} -result {{shift_m1 ok} {shift_m2 ok} {weighted ok}}

test check_rules-11 {the largest p-well error is taken whichever net has it} -body {
    list [quad error_lop_larger] [quad error_lon_larger]
} -result {{error_lop_larger ok} {error_lon_larger ok}}

test check_rules-12 {a p-well error past 1 % fails both wells of its net} -body {
    quad error_past
} -result {error_past ok}

test check_rules-13 {no gate on net G fails with a message and no figures} -body {
    check --mixer [case no_g_label.gds] --bias none --wells [case no_g_label.spice]
} -result {1 {check_rules: mixer: no net is labelled G, so centroid_um cannot be measured}}

# ----------------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------------

test check_rules-14 {an empty GDS fails with a message and no figures} -body {
    list [check --mixer [case empty.gds] --bias none --wells [case quad.spice]] \
        [check --mixer [case blank.gds] --bias none --wells [case quad.spice]]
} -result [list \
    [list 1 "check_rules: [file join $folder empty.gds]: the file is empty"] \
    [list 1 "check_rules: [file join $folder blank.gds]: cell mixer is empty"]]

test check_rules-15 {an unreadable or missing file fails with a message} -body {
    lassign [check --mixer [case garbled.gds] --bias none --wells [case quad.spice]] status output
    list $status [string match "check_rules: [case garbled.gds]: not a readable GDS file (*)" $output] \
        [check --mixer [case nothing.gds] --bias none --wells [case quad.spice]]
} -result [list 1 1 [list 1 "check_rules: [file join $folder nothing.gds]: no such file (make layout writes it)"]]

test check_rules-16 {a missing cell fails with a message} -body {
    list [check --mixer [case other_cell.gds] --bias none --wells [case quad.spice]] \
        [check --mixer none --bias [case quad.gds]]
} -result [list \
    [list 1 "check_rules: [file join $folder other_cell.gds]: no cell mixer (cells: mixer_top)"] \
    [list 1 "check_rules: [file join $folder quad.gds]: no cell mixer_bias (cells: mixer)"]]

test check_rules-17 {a missing or incomplete wells.spice fails with a message} -body {
    list [check --mixer [case quad.gds] --bias none --wells [case nothing.spice]] \
        [check --mixer [case quad.gds] --bias none --wells [case short.spice]] \
        [check --mixer [case quad.gds] --bias none --wells [case garbled.spice]]
} -result [list \
    [list 1 "check_rules: [file join $folder nothing.spice]: cannot be read (No such file or directory); make layout writes it"] \
    [list 1 "check_rules: [file join $folder short.spice]: no lon_well_area, lon_well_perim on a .param line"] \
    [list 1 "check_rules: [file join $folder garbled.spice]: lon_well_area is '7x2', not a number"]]

test check_rules-18 {a Python without the klayout module fails with exit 2} -body {
    lassign [run_program [python] -S $check] status output
    list $status [string match "check_rules: this Python (*) has no klayout module (*)*" $output]
} -result {2 1}

# ----------------------------------------------------------------------------
# Committed layout
# ----------------------------------------------------------------------------

test check_rules-19 {the built cells meet every rule with the default paths} -setup {
    set here [pwd]
    cd $::project
} -body {
    foreach path {gds/mixer.gds gds/mixer_bias.gds layout/wells.spice} {
        if {![file exists [file join build $path]]} {
            error "no build/$path: run make layout first"
        }
    }
    lassign [run_program [python] $check] status output
    if {$status} { error "check_rules.py failed: $output" }
    set found [dict create]
    foreach line [figures $output] {
        lassign $line name - value
        dict set found $name $value
    }
    list [dict keys $found] [dict get $found rings_missing] [dict get $found wells_missing] \
        [expr {[dict get $found centroid_um] < 0.5}] [expr {[dict get $found well_area_error_pct] < 1}]
} -cleanup {
    cd $here
} -result {{rings_missing wells_missing centroid_um well_area_error_pct} 0 0 1 1}

test check_rules-20 {the netlist's pair fingers on G must number the layout's} -setup {
    set here [pwd]
    cd $::project
} -body {
    set channel [open [file join $::project cells mixer.spice] r]
    set schematic [read $channel]
    close $channel
    set short [file join $folder short.spice]
    set channel [open $short w]
    if {![regexp -line {^XM1A .* nf=(\d+) } $schematic -> half]} {
        error "cells/mixer.spice has no XM1A with nf"
    }
    puts $channel [regsub -line "^(XM1A .* )nf=$half " $schematic "\\1nf=[expr {$half - 1}] "]
    close $channel
    set other [file join $folder other.spice]
    set channel [open $other w]
    puts $channel [string map {".subckt mixer " ".subckt mixer2 "} $schematic]
    close $channel
    set results {}
    foreach netlist [list [file join $::project cells mixer.spice] $short $other [file join $folder none.spice]] {
        lassign [run_program [python] $check --netlist $netlist] status output
        lappend results $status [llength [figures $output]]
    }
    set total [expr {4 * $half}]
    lappend results [string match "*$total pair fingers on net G and the netlist [expr {$total - 1}]*" \
        [lindex [run_program [python] $check --netlist $short] 1]]
} -cleanup {
    cd $here
} -result {0 4 1 0 1 0 1 0 1}

file delete -force $folder
cleanupTests
