# ============================================================================
# gate_label.test    prediction against the place of the gate label
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project finebias reduce.tcl]

set folder [scratch gate_label]
set finebias [file join $::project bin finebias]
set extracted [file join $::project build extracted mixer.spice]
set anchor g=sky130_fd_pr__cap_mim_m3_1

# The sign-off's full RC extraction of the mixer with the names of the
# labelled node g and another node of the gate net exchanged, which is what
# the label drawn at that other place would give.
proc moved_label {name node} {
    set channel [open $::extracted r]
    set lines [split [read $channel] \n]
    close $channel
    set moved {}
    foreach line $lines {
        if {[string index $line 0] in {* .}} {
            lappend moved $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lappend moved [join [lmap field $fields {
            expr {$field eq "g" ? $node : ($field eq $node ? "g" : $field)}
        }] " "]
    }
    set path [file join $::folder $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [join $moved \n]
    close $channel
    return $path
}

# A node of the gate net at a device: the first whose model matches and
# whose nodes include a net that matches.
proc gate_node {model other} {
    set channel [open $::extracted r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        lassign [::finebias::reduce::device $line] name nodes kind
        if {![string match $model $kind]} { continue }
        set nets [lmap node $nodes {::finebias::reduce::net_of $node}]
        if {[lsearch -exact $nets $other] < 0} { continue }
        foreach node $nodes {
            if {[::finebias::reduce::net_of $node] eq "g"} { return $node }
        }
    }
    error "no $model on the gate net beside $other"
}

# Predicted gain at tt on the reduced netlist, with or without the anchor.
proc predicted_gain {name input anchored} {
    set reduced [file join $::folder $name.reduced.spice]
    set words [list --tau 1e-12 --subckt mixer --merge 1]
    if {$anchored} { lappend words --anchor $::anchor }
    lassign [run_program [info nameofexecutable] $::finebias reduce $input $reduced {*}$words] status output
    if {$status} { error "reduce: $output" }
    lassign [run_program [info nameofexecutable] $::finebias probe tt --netlist $reduced \
        --out [file join $::folder run_$name]] status output
    if {$status} { return $output }
    if {![regexp {gain (\S+) dB} $output -> gain]} { error "probe printed no gain: $output" }
    return $gain
}

test gate_label-1 {the label at the star, at a gate of M1 or at RG: the prediction moves by no more than 0.2 dB} -body {
    if {![file readable $extracted]} { error "$extracted: no such netlist (make rc writes it)" }
    set places [list star g finger [gate_node *nfet* IFP] rg [gate_node *res_high_po* vb]]
    set gains {}
    foreach {place node} $places {
        lappend gains [predicted_gain $place [moved_label $place $node] 1]
    }
    set spread [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
    puts "gate_label-1: predicted gain [join $gains {, }] dB at the star, a gate of M1 and RG"
    expr {$spread <= 0.2}
} -result 1

test gate_label-2 {without the anchor the label at a gate of M1 moves the prediction by more than 0.2 dB} -body {
    set star [predicted_gain star_free [moved_label star_free g] 0]
    set finger [predicted_gain finger_free [moved_label finger_free [gate_node *nfet* IFP]] 0]
    puts "gate_label-2: predicted gain $star dB at the star, $finger dB at a gate of M1"
    expr {abs($finger - $star) > 0.2}
} -result 1

file delete -force $folder
cleanupTests
