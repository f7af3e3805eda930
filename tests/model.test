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
# divider of RIN and CIN over cgate in parallel with RG, times the first-order
# coefficients' difference, times each load, with the sign of a current
# drawn out of the drain.
proc frozen_hand {params lop lon} {
    dict with params {}
    set w [expr {2 * acos(-1) * 1e6}]
    set below [::finebias::complex::inverse [list [expr {1.0 / $rg}] [expr {$w * $cgate}]]]
    set above [list $rin [expr {-1.0 / ($w * $cin)}]]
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

test model-2b {with blend a quarter of the way to a table of twice a1, the frozen gain is 1.25 times the first table's} -body {
    set blended [dict merge $case_params [dict create blend 0.25 a1_next [expr {2.0 * [dict get $case_params a1]}] \
        centre1_next [dict get $case_params centre1] width1_next [dict get $case_params width1]]]
    lassign [frozen_deck blended $blended 0.1 -0.1] real imaginary
    set hand [frozen_hand $case_params 0.1 -0.1]
    format %.4f [expr {hypot($real, $imaginary) / [::finebias::complex::abs $hand]}]
} -result 1.2500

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
    1 {PATH line 31: cannot read 'nokit 1.0'}
    1 {PATH line 31: cannot read 'rg 1.0'}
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

# The card of every corner and model corner, each corner's parameters set
# apart by its rg, or by the values that the dict changes gives a corner.
proc card_root {name {changes {}}} {
    set root [file join $::folder $name]
    file mkdir [file join $root build views]
    set index 0
    foreach corner [concat [::finebias::limits::corners] [::finebias::limits::model_corners]] {
        incr index
        set params [dict merge $::case_params [list rg [expr {1000.0 * $index}]]]
        if {[dict exists $changes $corner]} {
            set params [dict merge $params [dict get $changes $corner]]
        }
        ::finebias::model::write_params [file join $root build views $corner.params] $corner $params "model.test"
    }
    return [write_text $name/mixer.spice [::finebias::model::card_text $root "" "model.test"]]
}

# The expression that the card's .model line gives a parameter.
proc card_expression {card name} {
    set channel [open $card r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\+ $name=(\\{.*\\})\$" $text -> expression]} {
        error "the card's model line has no $name"
    }
    return $expression
}

# The values of parameters of the card with the kit loaded at a process and
# a temperature, each the resistance of a resistor that ngspice evaluates.
# A value that follows temper turns the resistor into a B source, so each
# is read from its own source's current.
proc card_values {card process temp names {library yes}} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* card at $process, $temp C"]
    if {$library} { lappend lines ".lib $kit $process" }
    lappend lines ".temp $temp" ".include $card"
    set index 0
    foreach name $names {
        incr index
        lappend lines "V$index n$index 0 1" "R$index n$index 0 [card_expression $card $name]"
    }
    lappend lines ".control" "set numdgt = 12" "op"
    for {set n 1} {$n <= $index} {incr n} {
        lappend lines "let ohms$n = -1 / i(v$n)" "print ohms$n"
    }
    lappend lines ".endc" ".end"
    set run [file join $::folder card_[incr ::card_runs]]
    write_text [file tail $run]/deck.sp [join $lines \n]\n
    lassign [run_program sh -c "cd '$run' && ngspice -b deck.sp"] status log
    set values {}
    for {set n 1} {$n <= $index} {incr n} {
        if {![regexp -line "^ohms$n = (\\S+)" $log -> ohms]} {
            return [list error [string range $log 0 600]]
        }
        lappend values [format %.10g $ohms]
    }
    return $values
}
set card_runs 0

# A deck of the compiled model with the card at a temperature.
proc card_model_run {card temp {library yes}} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* model at $temp C" ".control" "pre_osdi $::osdi" ".endc"]
    if {$library} { lappend lines ".lib $kit tt" }
    lappend lines ".temp $temp" ".include $card" "NVIEW vdd 0 rf lop lon ifp ifn iref mixer_view" \
        "VDD vdd 0 1.0" "IREF iref 0 10u" "RRF rf 0 1G" ".control" "op" "print v(iref)" ".endc" ".end"
    set run [file join $::folder card_[incr ::card_runs]]
    write_text [file tail $run]/deck.sp [join $lines \n]\n
    return [lindex [run_program sh -c "cd '$run' && ngspice -b deck.sp"] 1]
}

test model-8 {the card picks the parameters of the kit's process and the deck's temperature at every corner and model corner} -body {
    set card [card_root picks]
    set names [concat [::finebias::limits::corners] [::finebias::limits::model_corners]]
    set results {}
    foreach corner $names {
        set conditions [::finebias::limits::corner $corner]
        set found [card_values $card [dict get $conditions process] [dict get $conditions temp] {rg_typical}]
        lappend results $corner [expr {$found == 1000.0 * ([lsearch -exact $names $corner] + 1)}]
    }
    set results
} -result {tt 1 tt_cold 1 tt_hot 1 ss_cold 1 ss_hot 1 ff_cold 1 ff_hot 1 sf_cold 1 sf_hot 1 fs_cold 1 fs_hot 1 ss_room 1 ff_room 1 sf_room 1 fs_room 1}

# rl falls from the cold table to the 27 C one and rises to the hot one,
# cgate the other way, so each order of the tables is met.
set slopes [dict create \
    tt_cold {rl 3000 cgate 1e-12} tt {rl 2000 cgate 2e-12} tt_hot {rl 2500 cgate 1.5e-12} \
    ss_cold {rl 1000 cgate 3e-12} ss_room {rl 2000 cgate 2e-12} ss_hot {rl 4000 cgate 1e-12}]

test model-9 {a parameter at 27 C equals the 27 C table, and at 0 C lies on the line between -40 and 27 C in both orders} -body {
    set card [card_root slopes $slopes]
    set results {}
    foreach process {tt ss} {
        set room [expr {$process eq "tt" ? "tt" : "ss_room"}]
        lassign [card_values $card $process 27 {rl_typical cgate}] rl cgate
        lappend results $process [expr {$rl == [dict get $slopes $room rl]}] [expr {$cgate == [dict get $slopes $room cgate]}]
        lassign [card_values $card $process 0 {rl_typical cgate}] rl cgate
        foreach name {rl cgate} value [list $rl $cgate] {
            set cold [dict get $slopes ${process}_cold $name]
            set warm [dict get $slopes $room $name]
            set line [expr {$cold + ($warm - $cold) * 40.0 / 67.0}]
            lappend results [expr {$value > min($cold, $warm) && $value < max($cold, $warm) && abs($value / $line - 1) < 1e-9}]
        }
    }
    set results
} -result {tt 1 1 1 1 ss 1 1 1 1}

test model-10 {at 60 C a parameter lies on the line between the 27 and 85 C tables} -body {
    set card [card_root slopes $slopes]
    lassign [card_values $card ss 60 {rl_typical cgate}] rl cgate
    list [format %.6g $rl] [format %.6g $cgate] \
        [format %.6g [expr {2000 + 2000 * 33.0 / 58.0}]] [format %.6g [expr {2e-12 - 1e-12 * 33.0 / 58.0}]]
} -result {3137.93 1.43103e-12 3137.93 1.43103e-12}

test model-10b {at 0 C the coefficients come from the -40 and 27 C tables, the 27 C one weighted 40/67} -body {
    set card [card_root blends [dict create tt_cold {a3 7.0} tt {a3 3.0} tt_hot {a3 5.0}]]
    set results [card_values $card tt 0 {a3 a3_next}]
    lappend results [format %.6f [lindex [card_values $card tt 0 {blend}] 0]] [format %.6f [expr {40.0 / 67.0}]]
    lappend results {*}[card_values $card tt 60 {a3 a3_next}]
} -result {7 3 0.597015 0.597015 3 5}

test model-11 {the model runs at -40 and 85 C and stops with one message at -41 and 86 C} -body {
    set card [card_root range]
    set results {}
    foreach temp {-40 85 -41 86} {
        set log [card_model_run $card $temp]
        lappend results $temp [regexp -line {^v\(iref\) = } $log] \
            [llength [regexp -all -inline -line {^.*mixer_view: .*$} $log]] \
            [regexp -line {mixer_view: the model card covers -40 to 85 C, not -?[0-9.]+ C$} $log]
    }
    set results
} -result {-40 1 0 0 85 1 0 0 -41 0 1 1 86 0 1 1}

test model-12 {without the kit's threshold switch the card stops at its model line, naming the switch once} -body {
    set card [card_root no_switch]
    set log [card_model_run $card 27 no]
    list [regexp -line {^v\(iref\) = } $log] \
        [llength [regexp -all -inline -line {^Undefined parameter \[sw_vth0_sky130_fd_pr__nfet_01v8\]$} $log]] \
        [llength [regexp -all -inline -line {^Undefined parameter} $log]] [regexp {fatal error} $log]
} -result {0 1 1 1}

test model-13 {a card whose model corner has no parameter file fails naming the file} -body {
    set root [file join $folder missing]
    card_root missing
    file delete [file join $root build views sf_room.params]
    list [catch {::finebias::model::card_text $root "" "model.test"} message] [string map [list $root ROOT] $message]
} -result {1 {ROOT/build/views/sf_room.params: no such parameter file}}

# ----------------------------------------------------------------------------
# Ports and reference pin
# ----------------------------------------------------------------------------

# The compiled model's RF and differential LO impedances from .ac, LO and
# RF off, as the ports testbench drives them.
proc port_run {params} {
    set lines [list "* model ports" ".control" "pre_osdi $::osdi" ".endc" [model_card view $params] \
        "NVIEW vdd 0 rf lop lon ifp ifn iref view" "VDD vdd 0 1.0" "IREF iref 0 10u" "RRF rf 0 1G" \
        "IRF 0 rf DC 0 AC 0" "ILOP 0 lop DC 0 AC 0" "ILON lon 0 DC 0 AC 0" \
        ".control" "set numdgt = 12" "alter irf acmag = 1" "ac lin 1 1.4e9 1.4e9" "let rf = v(rf)" "print real(rf) imag(rf)" \
        "alter irf acmag = 0" "alter ilop acmag = 1" "alter ilon acmag = 1" "ac lin 1 1.39e9 1.39e9" \
        "let lo = v(lop) - v(lon)" "print real(lo) imag(lo)" ".endc" ".end"]
    set run [file join $::folder ports]
    write_text ports/deck.sp [join $lines \n]\n
    lassign [run_program sh -c "cd '$run' && ngspice -b deck.sp"] status log
    set values {}
    foreach name {rf rf lo lo} part {real imag real imag} {
        if {![regexp -line "^$part\\($name\\) = (\\S+)" $log -> value]} {
            error "no $part of $name: [string range $log 0 600]"
        }
        lappend values $value
    }
    return [list $values $log]
}

test model-14 {the compiled model's RF and LO impedances against the hand calculation within 0.01 %} -body {
    lassign [port_run $case_params] values log
    set hand [concat [::finebias::model::rf_impedance $case_params 1.4e9] [::finebias::model::lo_impedance $case_params 1.39e9]]
    puts "model-14: ngspice $values, by hand $hand"
    set results {}
    foreach found $values wanted $hand {
        lappend results [expr {abs($found - $wanted) < 1e-4 * abs($wanted)}]
    }
    lappend results [regexp -nocase {singular} $log]
} -result {1 1 1 1 0}

test model-15 {RIN and RWELL come back from the impedances that they give, and a block with less loss than the model fails} -body {
    set rf [::finebias::model::rf_impedance $case_params 1.4e9]
    set lo [::finebias::model::lo_impedance $case_params 1.39e9]
    set lossless [dict merge $case_params {rin 0.0 rwell 0.0}]
    set results [list [format %.6f [::finebias::model::input_loss $lossless $rf 1.4e9]] \
        [format %.6f [::finebias::model::well_loss $lossless $lo 1.39e9]]]
    set bare [::finebias::model::rf_impedance $lossless 1.4e9]
    lappend results [catch {::finebias::model::input_loss $lossless [list [expr {[lindex $bare 0] - 0.01}] [lindex $bare 1]] 1.4e9} message] $message
    set bare [::finebias::model::lo_impedance $lossless 1.39e9]
    lappend results [catch {::finebias::model::well_loss $lossless [list [expr {[lindex $bare 0] - 0.01}] [lindex $bare 1]] 1.39e9} message] \
        [string match "the block's LO port has * ohm of real part, less than the model's * ohm without RWELL" $message]
    lappend results [catch {::finebias::model::well_loss $lossless {5000.0 -400.0} 1.39e9} message] \
        [string match "*more than RWELL up to * ohm gives" $message]
} -match glob -result {80.000000 35.000000 1 {the block's RF input has * ohm of real part, less than the model's * ohm without RIN} 1 1 1 1}

test model-16 {the IREF pin sits vsg0 below VDD at iref0 and its first guess needs no gmin stepping} -body {
    set card [card_root iref]
    set log [card_model_run $card 27]
    if {![regexp -line {^v\(iref\) = (\S+)} $log -> volts]} { error "no v(iref): [string range $log 0 600]" }
    list [format %.5f [expr {1.0 - $volts}]] [format %.5f [dict get $case_params vsg0]] \
        [regexp -nocase {singular} $log] [regexp -nocase {gmin stepping} $log]
} -result {0.50000 0.50000 0 0}

# ----------------------------------------------------------------------------
# Port records of the probe deck
# ----------------------------------------------------------------------------

test model-17 {a port record reads, and a missing, garbled or off-frequency one fails} -body {
    set good [write_text port_good.dat " frequency v(rf) v(rf) \n 1.400000000000e+09 8.495e+01 -1.7045e+02 \n"]
    set garbled [write_text port_garbled.dat " frequency v(rf) v(rf) \n 1.400000000000e+09 8.495e+01x -1.7045e+02 \n"]
    set other [write_text port_other.dat " frequency v(rf) v(rf) \n 1.390000000000e+09 8.495e+01 -1.7045e+02 \n"]
    set results [list [::finebias::probe::port $good 1.4e9 v(rf)]]
    foreach path [list [file join $folder none.dat] $garbled $other] {
        lappend results [catch {::finebias::probe::port $path 1.4e9 v(rf)} message] [string map [list $folder FOLDER] $message]
    }
    set results
} -result {{8.495e+01 -1.7045e+02} 1 {FOLDER/none.dat: no such port impedance file} 1 {FOLDER/port_garbled.dat: '8.495e+01x' is not a finite number} 1 {FOLDER/port_other.dat: the port ran at 1.390000000000e+09 Hz, not at 1.4e9 Hz}}

file delete -force $folder
cleanupTests
