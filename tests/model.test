# ============================================================================
# model.test    behavioural model and its parameters
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {design limits fit emit complex table volterra reduce extract probe params model} {
    source [file join $::project finebias $part.tcl]
}

set folder [scratch model]
set finebias [file join $::project bin finebias]
set case_params [::finebias::model::read_params [file join $::cases model_case.params]]

proc write_text {name text} {
    set path [file join $::folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The model compiled from views/mixer.va into the scratch folder.
set osdi [file join $folder mixer.osdi]
set compiled [run_program openvaf [file join $::project views mixer.va] -o $osdi]

proc model_card {name params} {
    set words {}
    dict for {key value} $params { lappend words $key=$value }
    return ".model $name mixer [join $words { }]"
}

# The model alone with its wells held at fixed voltages, driven at the RF
# pin by an ideal 1 V AC source at 1 MHz.
proc frozen_deck {name params lop lon} {
    if {[lindex $::compiled 0] != 0} {
        error "openvaf failed: [lindex $::compiled 1]"
    }
    set lines [list "* model with its wells held" ".control" "pre_osdi $::osdi" ".endc" \
        [model_card view $params] "NVIEW vdd 0 rf lop lon ifp ifn iref view" \
        "VDD vdd 0 1.0" "IREF iref 0 10u" "VRF rf 0 DC 0 AC 1" "VLOP lop 0 $lop" "VLON lon 0 $lon" \
        ".control" "ac lin 1 1e6 1e6" "let out = v(ifp) - v(ifn)" "let side = v(ifp)" \
        "print real(out) imag(out) real(side) imag(side)" ".endc" ".end"]
    set run [file join $::folder $name]
    write_text $name/deck.sp [join $lines \n]\n
    lassign [run_program sh -c "cd '$run' && ngspice -b deck.sp"] status log
    if {$status || [regexp -line {(?i)^.*error.*$} $log line]} {
        error "ngspice failed on $name: [string range $log 0 600]"
    }
    foreach name {out side} {
        foreach part {real imag} {
            if {![regexp -line "^$part\\($name\\) = (\\S+)" $log -> value]} {
                error "the deck printed no $part\($name\)"
            }
            lappend values $value
        }
    }
    return $values
}

proc logistic {v centre width} {
    return [expr {1.0 / (1.0 + exp(-($v - $centre) / $width))}]
}

# Differential output for 1 V at the RF pin with the wells frozen: the gate
# divider of CIN over cgate in parallel with RG, times the first-order
# coefficients' difference, times each load, with the sign of a current
# drawn out of the drain.
proc frozen_hand {params lop lon} {
    dict with params {}
    set w [expr {2 * acos(-1) * 1e6}]
    set below [::finebias::complex::inverse [list [expr {1.0 / $rg}] [expr {$w * $cgate}]]]
    set above [list 0.0 [expr {-1.0 / ($w * $cin)}]]
    set gate [::finebias::complex::div $below [::finebias::complex::add $below $above]]
    set load [::finebias::complex::inverse [list [expr {1.0 / $rl}] [expr {$w * $cdrain}]]]
    set difference [expr {$a1 * ([logistic $lop $centre1 $width1] - [logistic $lon $centre1 $width1])}]
    return [::finebias::complex::scale [expr {-$difference}] [::finebias::complex::mul $gate $load]]
}

# ----------------------------------------------------------------------------
# The compiled model
# ----------------------------------------------------------------------------

test model-1 {small-signal gain with the LO frozen at +0.1 and -0.1 V against a hand calculation within 0.5 %} -body {
    lassign [frozen_deck frozen $case_params 0.1 -0.1] real imaginary
    set hand [frozen_hand $case_params 0.1 -0.1]
    set error [expr {[::finebias::complex::abs [::finebias::complex::sub [list $real $imaginary] $hand]] / [::finebias::complex::abs $hand]}]
    puts [format "model-1: %.6g %+.6gj V against %.6g %+.6gj V by hand, %.3f %%" $real $imaginary {*}$hand [expr {100 * $error}]]
    expr {$error < 0.005}
} -result 1

test model-2 {the first-order coefficient rises across its transition as the logistic does} -body {
    set centre [dict get $case_params centre1]
    set width [dict get $case_params width1]
    set below [frozen_deck below $case_params [expr {$centre - 0.1 * $width}] 0.0]
    set above [frozen_deck above $case_params [expr {$centre + 0.1 * $width}] 0.0]
    set ratio [expr {hypot([lindex $above 2], [lindex $above 3]) / hypot([lindex $below 2], [lindex $below 3])}]
    set wanted [expr {[logistic 0.1 0 1] / [logistic -0.1 0 1]}]
    puts [format "model-2: IFP rises by %.5f across the transition, the logistic by %.5f" $ratio $wanted]
    list [expr {$ratio > 1.0}] [expr {abs($ratio / $wanted - 1) < 0.005}]
} -result {1 1}

test model-3 {the switching function of the tool: below and above the centre, and clamped far out} -body {
    list [expr {[::finebias::model::switched 0.49 0.5 0.1] < 0.5}] [expr {[::finebias::model::switched 0.51 0.5 0.1] > 0.5}] \
        [format %.6f [::finebias::model::switched 0.5 0.5 0.1]] [format %.6f [::finebias::model::switched 50.0 0.0 0.1]] \
        [format %.6f [::finebias::model::switched -50.0 0.0 0.1]]
} -result {1 1 0.500000 1.000000 0.000000}

test model-4 {a compile error in the model fails openvaf} -body {
    set broken [write_text broken.va [string map {"endmodule" ""} [read [set channel [open [file join $::project views mixer.va] r]]]]]
    close $channel
    lassign [run_program openvaf $broken -o [file join $folder broken.osdi]] status
    list [expr {$status != 0}] [file exists [file join $folder broken.osdi]]
} -result {1 0}

# ----------------------------------------------------------------------------
# Fits and parameter files
# ----------------------------------------------------------------------------

test model-5 {a logistic of known shape comes back from the table fit and from its LO harmonics within 1 %} -body {
    set points {}
    for {set v -0.4} {$v <= 0.401} {set v [expr {$v + 0.05}]} {
        lappend points [list $v [expr {2e-3 * [::finebias::model::switched $v 0.1 0.08]}]]
    }
    lassign [::finebias::model::fit_curve $points ::finebias::model::switched logistic] a c w
    set results [list [expr {abs($a / 2e-3 - 1) < 0.01 && abs($c - 0.1) < 0.005 && abs($w / 0.08 - 1) < 0.01}]]
    set reference 0.3
    set amplitudes {0.15 0.21}
    set wanted [lmap amplitude $amplitudes {
        expr {20.0 * log10([::finebias::model::lo_harmonic $amplitude 0.2 0.1] / [::finebias::model::lo_harmonic $reference 0.2 0.1])}
    }]
    lassign [::finebias::model::fit_shape $reference $amplitudes $wanted harmonics] c w residual
    set found [lmap amplitude $amplitudes {
        expr {20.0 * log10([::finebias::model::lo_harmonic $amplitude $c $w] / [::finebias::model::lo_harmonic $reference $c $w])}
    }]
    lappend results [expr {abs([lindex $found 0] - [lindex $wanted 0]) < 0.01 && abs([lindex $found 1] - [lindex $wanted 1]) < 0.01}]
} -result {1 1}

test model-5b {the first LO harmonic of a logistic against a hand calculation in its linear range} -body {
    # Far below its centre a logistic is exp((v - c) / w), whose first
    # harmonic under A cos is exp(-c / w) I1(A / w); with A / w = 1,
    # I1(1) = 0.565159.
    set found [::finebias::model::lo_harmonic 0.05 1.0 0.05]
    format %.4f [expr {$found / (exp(-1.0 / 0.05) * 0.565159)}]
} -result 1.0000

test model-6 {a parameter file with a garbled value, an unknown name, a repeat or a missing name fails} -body {
    set text [read [set channel [open [file join $::cases model_case.params] r]]]
    close $channel
    set results {}
    foreach {name changed} [list \
            garbled [string map {"rg        20000" "rg        2oooo"} $text] \
            unknown "$text\nnokit 1.0\n" \
            repeated "$text\nrg 1.0\n" \
            missing [regsub -line {^a3 .*$} $text ""]] {
        set path [write_text $name.params $changed]
        lappend results [catch {::finebias::model::read_params $path} message] [string map [list $path PATH] $message]
    }
    lappend results [catch {::finebias::model::read_params [file join $folder none.params]}]
    join $results \n
} -result [join {
    1 {PATH line 4: cannot read 'rg        2oooo'}
    1 {PATH line 29: cannot read 'nokit 1.0'}
    1 {PATH line 29: cannot read 'rg 1.0'}
    1 {PATH: no a3}
    1
} \n]

# A table of the kit finger at tt, written under another length's header
# and garbled, for the failures of finebias model.
set table [::finebias::table::path $::project [dict get [::finebias::design::sizes] pair_length] tt]

test model-7 {finebias model with a missing or garbled table, a table of another length, or corner nokit fails and writes nothing} -body {
    if {![file readable $table]} { error "$table: no table (make coeffs writes it)" }
    set text [read [set channel [open $table r]]]
    close $channel
    set other [write_text other.tsv [regsub {\ml=0\.35\M} $text "l=0.5"]]
    set garbled [write_text garbled.tsv [string range $text 0 2000]]
    set results {}
    foreach {corner words} [list tt [list --table [file join $folder none.tsv]] tt [list --table $garbled] \
            tt [list --table $other] nokit {}] {
        set out [file join $folder out_$corner.params]
        lassign [run_program [info nameofexecutable] $finebias model $corner {*}$words --out $out] status message
        lappend results $status [file exists $out] [string range [string map [list $folder FOLDER] $message] 0 120]
    }
    join $results \n
} -match glob -result [join {
    1 0 {finebias: FOLDER/none.tsv*}
    1 0 {finebias: FOLDER/garbled.tsv*}
    1 0 {finebias: FOLDER/other.tsv: the table is of L = 0.5 um, not the design's pair_length 0.35 um}
    1 0 {finebias: no corner nokit*}
} \n]

# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------

# The card of every corner, each corner's parameters set apart by its rg,
# evaluated by ngspice with the kit loaded at a corner: the resistor of
# mixer_view_rg then carries that corner's value.
proc card_root {} {
    set root [file join $::folder card]
    file mkdir [file join $root build views]
    set index 0
    foreach corner [::finebias::limits::corners] {
        incr index
        ::finebias::model::write_params [file join $root build views $corner.params] $corner \
            [dict merge $::case_params [list rg [expr {1000.0 * $index}]]] "model.test"
    }
    return $root
}

test model-8 {the card picks the parameters of the kit's corner and the deck's temperature} -body {
    set root [card_root]
    set card [write_text card.spice [::finebias::model::card_text $root "" "model.test"]]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set corners [::finebias::limits::corners]
    set results {}
    foreach corner {tt ss_hot sf_cold fs_hot ff_cold} {
        set conditions [::finebias::limits::corner $corner]
        set run [file join $folder card_$corner]
        write_text card_$corner/deck.sp [join [list "* card at $corner" ".lib $library [dict get $conditions process]" \
            ".temp [dict get $conditions temp]" ".include $card" "V1 a 0 1" "R1 a 0 {mixer_view_rg}" \
            ".control" "op" "print 1/i(v1)" ".endc" ".end"] \n]\n
        lassign [run_program sh -c "cd '$run' && ngspice -b deck.sp"] status log
        if {![regexp -line {^1/i\(v1\) = (\S+)} $log -> ohms]} { error "no resistance at $corner: [string range $log 0 400]" }
        lappend results $corner [expr {round(-$ohms / 1000.0) == [lsearch -exact $corners $corner] + 1}]
    }
    set results
} -result {tt 1 ss_hot 1 sf_cold 1 fs_hot 1 ff_cold 1}

test model-9 {a card whose corner has no parameter file fails naming the file} -body {
    set root [card_root]
    file delete [file join $root build views ss_hot.params]
    list [catch {::finebias::model::card_text $root "" "model.test"} message] [string map [list $root ROOT] $message]
} -result {1 {ROOT/build/views/ss_hot.params: no such parameter file}}

file delete -force $folder
cleanupTests
