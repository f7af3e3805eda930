# ============================================================================
# crossings.test    resistor and capacitor crossings and their passives
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {design limits fit emit complex table volterra reduce extract probe params model noise crossings} {
    source [file join $::project finebias $part.tcl]
}

set folder [scratch crossings]
set limits [::finebias::limits::default_path]
set config [file join $::project signoff mixer.toml]
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set params_spice [file join $folder emit params.spice]
run_program tclsh [file join $::project bin finebias] emit --out [file join $folder emit] --params $params_spice

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc run_deck {name lines} {
    set run [file join $::folder $name]
    file delete -force $run
    write_text [file join $run deck.sp] [join $lines \n]\n
    lassign [run_program sh -c "cd '$run' && ngspice -b deck.sp"] status log
    if {$status || [regexp -line -nocase {^.*\merror\M.*$} $log line]} {
        error "ngspice failed on $name: [string range $log 0 800]"
    }
    return [list $run $log]
}

# ----------------------------------------------------------------------------
# The kit's passives in a deck
# ----------------------------------------------------------------------------
# The combined library's section ll is the typical transistors with the
# resistors and capacitors low, as the sign-off loads tt_rlow_clow.

proc kit_passives {section temp} {
    lassign [run_deck passives_${section}_$temp [list "* passives at $section" \
        ".lib $::library $section" ".temp $temp" ".include $::params_spice" \
        ".include [file join $::project benches passives.spice]" \
        ".control" "set numdgt = 12" "set wr_singlescale" "set wr_vecnames" "ac lin 1 1e6 1e6" \
        "let passive_rl = 1 / real(-i(vpassrl))" "let passive_rg = 1 / real(-i(vpassrg))" \
        "let passive_rw = 1 / real(-i(vpassrw))" "let passive_cin = imag(-i(vpasscin)) / (2 * pi * 1e6)" \
        "wrdata probe_passives.dat passive_rl passive_rg passive_rw passive_cin" ".endc" ".end"]] run
    return [::finebias::probe::passives [file join $run probe_passives.dat]]
}

set typical [kit_passives tt 27]
set low [kit_passives ll 27]

# Loads, gate and well resistors scaled by hand from the kit's sheet
# resistance, and CIN from its area capacitance and side bias.
set res_scale [expr {277.0 / 325.0}]
set cap_scale [expr {1.78 / 2.0 * ((30.0 + 0.055) / (30.0 + 0.15)) ** 2}]
set hand [dict create \
    rl  [expr {[dict get $typical rl] * $res_scale}] \
    rg  [expr {[dict get $typical rg] * $res_scale}] \
    rw  [expr {[dict get $typical rw] * $res_scale}] \
    cin [expr {[dict get $typical cin] * $cap_scale}]]

test crossings-1 {the kit's RL and RG at tt with the resistors low are 277/325 of typical within 0.2 %, RW with its head at 0.875 within 0.01 %, CIN within 0.1 %} -body {
    # RW is 40 % head, whose sheet resistance moves by 0.875 rather than 277/325
    set head [expr {345.8312 / (0.69 - 0.001 + 0.1558)}]
    set rw [expr {([dict get $typical rw] - $head) * $res_scale + 0.875 * $head}]
    list [expr {abs([dict get $low rl] / [dict get $hand rl] - 1) < 2e-3}] \
        [expr {abs([dict get $low rg] / [dict get $hand rg] - 1) < 2e-3}] \
        [expr {abs([dict get $low rw] / $rw - 1) < 1e-4}] \
        [expr {abs([dict get $low cin] / [dict get $hand cin] - 1) < 1e-3}]
} -result {1 1 1 1}

test crossings-2 {the resistance expression of RL, RG and RW equals the kit's own element at ll and 85 C within 1e-6} -body {
    set sizes [::finebias::design::sizes]
    set lines [list "* expressions at ll" ".lib $::library ll" ".temp 85"]
    foreach {name width length} [list rl load_width load_length rg gate_res_width gate_res_length rw well_res_width well_res_length] {
        set expression [::finebias::passives::element_expression sky130_fd_pr__res_high_po \
            "w=[dict get $sizes $width] l=[dict get $sizes $length]"]
        lappend lines "R$name $name 0 {$expression}" "I$name 0 $name 1"
    }
    lassign [run_deck expressions [concat $lines [list ".control" "set numdgt = 12" "op" "print v(rl) v(rg) v(rw)" ".endc" ".end"]]] run log
    set kit [kit_passives ll 85]
    lmap name {rl rg rw} {
        if {![regexp -line "^v\\($name\\) = (\\S+)" $log -> value]} { error "no v($name)" }
        expr {abs($value / [dict get $kit $name] - 1) < 1e-6}
    }
} -result {1 1 1}

test crossings-3 {a passives file that is missing, garbled or holds a resistor of 0 ohm fails} -body {
    set good [file join $folder passives_tt_27 probe_passives.dat]
    set channel [open $good r]
    set text [read $channel]
    close $channel
    lassign [split [string trim $text] \n] header row
    set garbled [write_text [file join $folder bad garbled.dat] "$header\n[string map {e+03 e+0x} $row]\n"]
    set zero [write_text [file join $folder bad zero.dat] "$header\n[lreplace $row 1 1 0.0]\n"]
    lmap path [list [file join $folder bad none.dat] $garbled $zero] {
        list [catch {::finebias::probe::passives $path} message] [string match "*[file tail $path]*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

# ----------------------------------------------------------------------------
# Engine and model at tt with the resistors low
# ----------------------------------------------------------------------------

set conditions [dict merge [dict create corner tt] [::finebias::limits::corner tt]]
lassign [::finebias::probe::design_circuit $::project tt $conditions] table circuit

proc engine_gain {circuit} {
    return [dict get [::finebias::volterra::pumped $::table $circuit] gain_db]
}

test crossings-4 {the engine with the kit's passives at tt and the resistors low gives the gain of the hand-scaled loads within 0.1 dB, and typical loads do not} -body {
    set crossing [engine_gain [::finebias::probe::with_passives $circuit $low]]
    set scaled [engine_gain [::finebias::probe::with_passives $circuit $hand]]
    set old [engine_gain [::finebias::probe::with_passives $circuit $typical]]
    puts [format "crossings-4: engine %.3f dB at the crossing, %.3f dB by hand, %.3f dB with typical loads" $crossing $scaled $old]
    list [expr {abs($crossing - $scaled) < 0.1}] [expr {abs($old - $scaled) < 0.1}]
} -result {1 0}

# The compiled model with its wells frozen at +0.1 and -0.1 V, at a kit
# section, with the passives that the twotone deck measures and alters in
# or with those of the card; the gain of its differential output at 1 MHz
# in dB.
set osdi [file join $folder mixer.osdi]
set compiled [run_program openvaf [file join $::project views mixer.va] -o $osdi]
set case_params [::finebias::model::read_params [file join $::cases model_case.params]]

proc model_gain {name section params measured} {
    if {[lindex $::compiled 0] != 0} {
        error "openvaf failed: [lindex $::compiled 1]"
    }
    set words {}
    dict for {key value} $params { lappend words $key=$value }
    set alter {}
    if {$measured} {
        set alter [list "ac lin 1 1e6 1e6" \
            "let passive_rl = 1 / real(-i(vpassrl))" "let passive_rg = 1 / real(-i(vpassrg))" \
            "let passive_rw = 1 / real(-i(vpassrw))" "let passive_cin = imag(-i(vpasscin)) / (2 * pi * 1e6)" \
            "alter @nview\[rl\] = passive_rl" "alter @nview\[rg\] = passive_rg" \
            "alter @nview\[rw\] = passive_rw" "alter @nview\[cin\] = passive_cin"]
    }
    lassign [run_deck $name [list "* model at $section" ".control" "pre_osdi $::osdi" ".endc" \
        ".lib $::library $section" ".temp 27" ".include $::params_spice" \
        ".include [file join $::project benches passives.spice]" \
        ".model view mixer [join $words { }]" "NVIEW vdd 0 rf lop lon ifp ifn iref view" \
        "VDD vdd 0 1.0" "IREF iref 0 10u" "VRF rf 0 DC 0 AC 1" "VLOP lop 0 0.1" "VLON lon 0 -0.1" \
        ".control" {*}$alter "ac lin 1 1e6 1e6" "let out = v(ifp) - v(ifn)" "print mag(out)" ".endc" ".end"]] run log
    if {![regexp -line {^mag\(out\) = (\S+)} $log -> value]} {
        error "$name printed no mag(out)"
    }
    return [expr {20 * log10($value)}]
}

proc hand_gain {params} {
    dict with params {}
    set w [expr {2 * acos(-1) * 1e6}]
    set below [::finebias::complex::inverse [list [expr {1.0 / $rg}] [expr {$w * $cgate}]]]
    set above [list $rin [expr {-1.0 / ($w * $cin)}]]
    set gate [::finebias::complex::div $below [::finebias::complex::add $below $above]]
    set load [::finebias::complex::inverse [list [expr {1.0 / $rl}] [expr {$w * $cdrain}]]]
    set logistic [list ::apply {{v c w} {expr {1.0 / (1.0 + exp(-($v - $c) / $w))}}}]
    set difference [expr {$a1 * ([{*}$logistic 0.1 $centre1 $width1] - [{*}$logistic -0.1 $centre1 $width1])}]
    return [expr {20 * log10(abs($difference) * [::finebias::complex::abs [::finebias::complex::mul $gate $load]])}]
}

test crossings-5 {the model with the deck's passives at tt and the resistors low gives the gain of the hand-scaled loads within 0.1 dB, and typical loads do not} -body {
    set crossing [model_gain model_low ll $case_params 1]
    set scaled [hand_gain [dict merge $case_params $hand]]
    set old [model_gain model_card ll [dict merge $case_params $typical] 0]
    puts [format "crossings-5: model %.3f dB at the crossing, %.3f dB by hand, %.3f dB with typical loads" $crossing $scaled $old]
    list [expr {abs($crossing - $scaled) < 0.1}] [expr {abs($old - $scaled) < 0.1}]
} -result {1 0}

# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------

test crossings-6 {a kit resistor's noise source at ll gives 4kT/R of the kit's own element within 1e-6} -body {
    set expression [::finebias::passives::element_expression sky130_fd_pr__res_high_po_2p85 l=19]
    lassign [run_deck noise_scale [list "* noise scale at ll" ".lib $::library ll" ".temp 27" \
        ".param noise_kt4 = {[format %.7g [expr {4 * 1.380649e-23}]]*(temper+273.15)}" \
        "RSCALE scale 0 {1e12*sqrt(noise_kt4/($expression))}" "ISCALE 0 scale 1" \
        ".control" "set numdgt = 12" "op" "print v(scale)" ".endc" ".end"]] run log
    regexp -line {^v\(scale\) = (\S+)} $log -> value
    set density [expr {($value / 1e12) ** 2}]
    set kit [expr {4 * 1.380649e-23 * 300.15 / [dict get $low rl]}]
    expr {abs($density / $kit - 1) < 1e-6}
} -result 1

test crossings-7 {the noise include scales every kit resistor of the netlist by its own kit resistance} -body {
    set netlist [write_text [file join $folder noise netlist.spice] [join {
        ".subckt block A B VSS"
        "X1 A VSS VSS sky130_fd_pr__res_high_po_0p69 l=1"
        "X2 B VSS VSS sky130_fd_pr__res_high_po_2p85 l=19"
        ".ends"
    } \n]\n]
    set lines [split [::finebias::noise::sources_text [file join $folder noise] $netlist "" crossings.test] \n]
    set found {}
    foreach name {x1 x2} {
        set unit [lindex [regexp -inline -line "^GN$name \\S+ \\S+ noise_unit(\\d+) 0 1\$" [join $lines \n]] 1]
        set line [lsearch -inline -glob $lines "RNU$unit noise_unit$unit 0 *"]
        lappend found [string match "*sqrt(noise_kt4/(sw_sky130_fd_pr__res_high_po_rs\\*[expr {$name eq "x1" ? 1.247 : 19.247}]/*" $line]
    }
    set found
} -setup {
    foreach corner [::finebias::limits::corners] {
        ::finebias::noise::write_params [file join $folder noise build noise $corner.params] $corner \
            {covered 1 well_volts 0.3 x1 1e-23 x2 1e-23} crossings.test
    }
} -result {1 1}

# ----------------------------------------------------------------------------
# Corner builder
# ----------------------------------------------------------------------------

test crossings-8 {every transistor corner of the limits with four resistor and capacitor pairs: 44 crossings} -body {
    set every [::finebias::crossings::every $limits]
    list [llength $every] [llength [lsort -unique [lmap crossing $every {
        ::finebias::crossings::name {*}[lmap key {corner res cap} {dict get $crossing $key}]
    }]]]
} -result {44 44}

test crossings-9 {a crossing block carries the corner's process, supply, temperature and parameters with res and cap} -body {
    set block [::finebias::crossings::block {corner sf_cold res high cap low} $limits]
    list [regexp -line {^name    = "sf_cold_rhigh_clow"$} $block] [regexp -line {^process = "sf"$} $block] \
        [regexp -line {^temp    = -40$} $block] [regexp -line {^res     = "high"$} $block] \
        [regexp -line {^cap     = "low"$} $block] [regexp -line {^params  = \{lo_dbm = -6.0, .*c_if = 1.0e-12\}$} $block]
} -result {1 1 1 1 1 1}

test crossings-10 {a crossing with res and no cap fails} -body {
    list [catch {::finebias::crossings::block {corner tt res low} $limits} message] $message
} -result {1 {crossing tt has no cap: the sign-off needs corner, res and cap together}}

test crossings-11 {an unknown res value fails} -body {
    list [catch {::finebias::crossings::block {corner tt res typical cap low} $limits} message] $message
} -result {1 {crossing of tt: res is 'typical', not low or high}}

test crossings-12 {an unknown transistor corner fails} -body {
    list [catch {::finebias::crossings::block {corner nokit_warm res low cap low} $limits} message] $message
} -result {1 {crossing: 'nokit_warm' is no transistor corner of signoff/mixer.limits.toml}}

# ----------------------------------------------------------------------------
# Worst crossing
# ----------------------------------------------------------------------------

test crossings-13 {two crossings of unequal figures give the same worst in both orders} -body {
    set bounds {min 10.0}
    list [::finebias::crossings::worst $bounds {tt_rlow_clow 12.5 ss_hot_rlow_clow 11.2}] \
        [::finebias::crossings::worst $bounds {ss_hot_rlow_clow 11.2 tt_rlow_clow 12.5}]
} -result [lrepeat 2 [list ss_hot_rlow_clow 11.2 [expr {11.2 - 10.0}]]]

test crossings-14 {with two bounds the figure nearer either bound is the worst, in both orders} -body {
    set bounds {min -1.5 max 1.5}
    list [lindex [::finebias::crossings::worst $bounds {a -1.2 b 1.4}] 0] \
        [lindex [::finebias::crossings::worst $bounds {b 1.4 a -1.2}] 0] \
        [lindex [::finebias::crossings::worst $bounds {a {-1.45 0.2} b 1.4}] 0]
} -result {b b a}

test crossings-15 {a figure just past a bound has a negative margin, one just inside a positive one} -body {
    list [expr {[::finebias::crossings::margin {min 0.15} 0.1499] < 0}] \
        [expr {[::finebias::crossings::margin {min 0.15} 0.1501] > 0}] \
        [expr {[::finebias::crossings::margin {min -1.0 max 1.0} 1.0001] < 0}] \
        [expr {[::finebias::crossings::margin {min -1.0 max 1.0} -1.0001] < 0}]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Table reader
# ----------------------------------------------------------------------------

# A run tree with every figure that the table wants, each at the middle of
# its row's bounds unless changes gives another text for a row and place.
proc run_tree {name {changes {}}} {
    set runs [file join $::folder $name]
    file delete -force $runs
    foreach part [::finebias::crossings::parts $::limits] {
        set lines [list row,where,value,unit,netlist]
        foreach row [::finebias::crossings::rows [list $::limits $::config] [dict get $part benches]] {
            set bounds [dict get $row bounds]
            set value [expr {[dict exists $bounds min] && [dict exists $bounds max]
                ? ([dict get $bounds min] + [dict get $bounds max]) / 2.0
                : [dict exists $bounds min] ? [dict get $bounds min] + 1.0 : [dict get $bounds max] / 2.0}]
            foreach place [{*}[dict get $part places] $row] {
                set text $value
                if {[dict exists $changes [dict get $row name] $place]} {
                    set text [dict get $changes [dict get $row name] $place]
                }
                if {$text eq "omit"} { continue }
                lappend lines "[dict get $row name],\"$place\",$text,u,layout"
            }
        }
        # every figure in the part's first run, the header alone in the others
        set header [lindex $lines 0]
        foreach run [dict get $part runs] {
            write_text [file join $runs [dict get $part folder] $run spec values.csv] [join $lines \n]\n
            set lines [list $header]
        }
    }
    return $runs
}

test crossings-16 {a whole run tree gives a table with a worst place for every row and no misses} -body {
    set text [::finebias::crossings::table_text [run_tree whole] $limits $config]
    list [regexp -line {^\| gain \| >= 10.0 \| passives \| \S+ vdd=1.0 \| 11 \| met \|$} $text] \
        [regexp -line {^\| offset \| >= -30.0, <= 30.0 \| mismatch \| tt_rhigh_chigh temp=-40.0, 3sigma of 30 samples \| 0 \| met \|$} $text] \
        [regexp -line {^- none$} $text]
} -result {1 1 1}

test crossings-17 {a figure just past its limit at one crossing is that row's worst and is listed as a miss} -body {
    set text [::finebias::crossings::table_text [run_tree miss {gain {{ss_hot_rhigh_clow vdd=1.0} 9.99}}] $limits $config]
    list [regexp -line {^\| gain \| >= 10.0 \| passives \| ss_hot_rhigh_clow vdd=1.0 \| 9.99 \| missed \|$} $text] \
        [regexp -line {^- gain at ss_hot_rhigh_clow vdd=1.0: 9.99$} $text]
} -result {1 1}

test crossings-18 {a missing run folder fails naming it} -body {
    set runs [run_tree no_folder]
    file delete -force [file join $runs supply ff_hot]
    list [catch {::finebias::crossings::table_text $runs $limits $config} message] \
        [string match "*supply/ff_hot: no such run folder" $message]
} -result {1 1}

test crossings-19 {a missing figure fails naming the row and place} -body {
    set runs [run_tree no_figure {iref_compliance {{sf_cold vdd=0.9} omit}}]
    list [catch {::finebias::crossings::table_text $runs $limits $config} message] $message
} -result {1 {row iref_compliance has no figure at sf_cold vdd=0.9}}

test crossings-20 {a garbled figure fails naming the file and line} -body {
    set runs [run_tree garbled {current {{tt_rlow_clow vdd=1.0} 0.4x5}}]
    list [catch {::finebias::crossings::table_text $runs $limits $config} message] \
        [regexp {passives/tt_rlow_clow/spec/values.csv line \d+: '0.4x5' is not a number$} $message]
} -result {1 1}

file delete -force $folder
cleanupTests
