# ============================================================================
# size.test    choice, guards and inputs of the sizer
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach name {design limits fit emit extract complex table volterra mismatch size} {
    source [file join $::project finebias $name.tcl]
}

set folder [scratch size]
set finebias [file join $::project bin finebias]
set rows [::finebias::size::rows [file join $::project signoff mixer.limits.toml] \
    [file join $::project signoff mixer.toml]]
set ranges [::finebias::design::ranges]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Hand-made figures
# ----------------------------------------------------------------------------
# Two corners, cold (the coldest typical one) and hot.  Every figure sits
# well inside its guard unless a case sets it.

set mirror [dict create bias_ratio 1.0 mirror_ref_fingers 16 mirror_out_fingers 16 mirror_length 4.0]
set sweep_points [expr {int(round((0.95 - 0.30) / 0.005)) + 1}]

# gm/I that gives the mirror sigma wanted, in percent, for the mirror above
proc gm_for_sigma {percent} {
    set finger [::finebias::mismatch::vth_sigma sky130_fd_pr__pfet_01v8_lvt 4.0 [dict get $::ranges mirror_finger_width]]
    return [expr {$percent / (100.0 * $finger * sqrt(2.0 / 16))}]
}

# mirror figures at one corner: IREF pin voltage, sigma and bias error
proc mirror_at {v_iref sigma error} {
    set amps [expr {1e-5 * (1 + $error / 100.0)}]
    return [dict create v_iref $v_iref gm_per_amp [gm_for_sigma $sigma] \
        iout [lrepeat $::sweep_points $amps]]
}

proc pair {fingers} {
    return [dict create pair_fingers $fingers pair_length 0.35 bias_ratio 1.0 load_length 13.0 cfb_side 0]
}

# figures of a pair at one corner; current in mA from the pair alone
proc pair_at {args} {
    set figures [dict create status done vgs 0.6 vds 0.5 vds_static 0.6 gain 16.0 iip3 0.0 \
        im3_dbm -70.0 pair_ma 0.4 static_ma 0.3 im3_coefficient -1.0 im3_depth 3.0 offset_sigma_mv 4.0]
    return [dict merge $figures $args]
}

# A context over the corners given, in that order, with one mirror.
proc context {pairs corners {mirror_figures {}}} {
    set conditions [dict create]
    foreach corner {cold hot} temp {-40 85} {
        dict set conditions $corner [dict create process tt vdd 1.0 temp $temp params [dict create iref 1e-5]]
    }
    if {$mirror_figures eq {}} {
        foreach corner {cold hot} {
            dict set mirror_figures $corner [mirror_at 0.3 0.5 -1.0]
        }
    }
    set figures [dict create]
    dict for {corner by_corner} $mirror_figures {
        dict set figures $corner [::finebias::size::mirror_key $::mirror] $by_corner
    }
    return [dict create root $::project ranges $::ranges rows $::rows corner_names $corners \
        conditions $conditions coldest cold pairs $pairs mirrors [list $::mirror] mirror_figures $figures]
}

# Results keyed as the sizer keys them, from {pair {corner figures ...}}.
proc results {args} {
    set found [dict create]
    foreach {pair by_corner} $args {
        dict set found [::finebias::size::pair_key $pair] $by_corner
    }
    return $found
}

proc chosen_fingers {choice} {
    return [dict get $choice chosen pair pair_fingers]
}

# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

# Least margins: 10 fingers gain 12.6 at hot (0.3), 12 fingers offset 3
# sigma 19.2 mV (0.8) and gain 13.6 (0.8), 14 fingers IIP3 -3.2 (0.2).
set known [results \
    [pair 10] [dict create cold [pair_at] hot [pair_at gain 12.6]] \
    [pair 12] [dict create cold [pair_at offset_sigma_mv 6.4] hot [pair_at gain 13.6]] \
    [pair 14] [dict create cold [pair_at iip3 -3.2] hot [pair_at]]]

test size-1 {the largest least margin wins and the runner-up is the next pair configuration} -body {
    set choice [::finebias::size::choose [context [list [pair 10] [pair 12] [pair 14]] {cold hot}] $known]
    list [chosen_fingers $choice] [format %.3f [dict get $choice chosen least]] \
        [dict get $choice runner pair pair_fingers] [format %.3f [dict get $choice runner least]] \
        [dict get $choice feasible] [dict get $choice points]
} -result {12 0.800 10 0.300 3 3}

test size-2 {the choice is the same with the corners in either order} -body {
    set pairs [list [pair 10] [pair 12] [pair 14]]
    list [chosen_fingers [::finebias::size::choose [context $pairs {cold hot}] $known]] \
        [chosen_fingers [::finebias::size::choose [context $pairs {hot cold}] $known]] \
        [chosen_fingers [::finebias::size::choose [context [lreverse $pairs] {hot cold}] $known]]
} -result {12 12 12}

test size-3 {an equal least margin goes to the lower worst-corner current, in either order} -body {
    set tied [results \
        [pair 10] [dict create cold [pair_at pair_ma 0.5] hot [pair_at gain 13.0]] \
        [pair 12] [dict create cold [pair_at pair_ma 0.45] hot [pair_at gain 13.0]]]
    list [chosen_fingers [::finebias::size::choose [context [list [pair 10] [pair 12]] {cold hot}] $tied]] \
        [chosen_fingers [::finebias::size::choose [context [list [pair 12] [pair 10]] {hot cold}] $tied]]
} -result {12 12}

# ----------------------------------------------------------------------------
# Guards
# ----------------------------------------------------------------------------
# Each row just inside its guard (kept) and just past it (rejected): gain
# 12 dB, IIP3 -3.5 dBm, current 0.76 mA, bias current 9.5 %, mirror 0.8 %,
# offset 24 mV at 3 sigma, IREF pin 0.2 V.

proc judged {pair_cold pair_hot {mirror_cold {}} {mirror_hot {}}} {
    set figures {}
    if {$mirror_cold ne {}} {
        set figures [dict create cold $mirror_cold hot $mirror_hot]
    }
    set context [context [list [pair 10]] {cold hot} $figures]
    set verdict [::finebias::size::judge $context [pair 10] [dict create cold $pair_cold hot $pair_hot] $::mirror]
    return [list [dict get $verdict feasible] [lsort -unique [lmap failure [dict get $verdict failures] {lindex $failure 0}]]]
}

set good [mirror_at 0.3 0.5 -1.0]
set edge_cases [list \
    gain         [list [pair_at gain 12.001] [pair_at gain 11.999] {} {}] \
    iip3         [list [pair_at iip3 -3.499] [pair_at iip3 -3.501] {} {}] \
    current      [list [pair_at pair_ma [expr {0.76 - 0.0199 - 0.0001}]] [pair_at pair_ma [expr {0.76 - 0.0199 + 0.0001}]] {} {}] \
    offset       [list [pair_at offset_sigma_mv 7.999] [pair_at offset_sigma_mv 8.001] {} {}] \
    bias_current [list [pair_at] [pair_at] [mirror_at 0.3 0.5 -9.49] [mirror_at 0.3 0.5 -9.51]] \
    bias_high    [list [pair_at] [pair_at] [mirror_at 0.3 0.5 9.49] [mirror_at 0.3 0.5 9.51]] \
    mirror       [list [pair_at] [pair_at] [mirror_at 0.3 0.799 -1.0] [mirror_at 0.3 0.801 -1.0]] \
    iref         [list [pair_at] [pair_at] [mirror_at 0.2001 0.5 -1.0] [mirror_at 0.1999 0.5 -1.0]]]

set number 3
foreach {row case} $edge_cases {
    lassign $case inside past mirror_inside mirror_past
    test size-[incr number] "$row just inside its guard is kept and just past it rejected" -body {
        if {$mirror_inside eq {}} {
            set kept [judged $inside $inside]
            set rejected [judged $past $past]
        } else {
            set kept [judged $inside $inside $mirror_inside $mirror_inside]
            set rejected [judged $past $past $mirror_past $mirror_past]
        }
        list [lindex $kept 0] [lindex $rejected 0] [lindex $rejected 1]
    } -result [list 1 0 [dict get {gain gain iip3 iip3 current current offset offset bias_current bias_current
        bias_high bias_current mirror mirror iref iref_compliance} $row]]
}

test size-12 {an IM3 product 6.1 dB under its larger part is rejected, 5.9 dB kept} -body {
    list [judged [pair_at] [pair_at im3_depth -5.9]] [judged [pair_at] [pair_at im3_depth -6.1]]
} -result {{1 {}} {0 im3_null}}

test size-13 {an IM3 coefficient that changes sign between corners is rejected} -body {
    list [judged [pair_at im3_coefficient -2.0] [pair_at im3_coefficient -0.5]] \
        [judged [pair_at im3_coefficient -2.0] [pair_at im3_coefficient 0.5]]
} -result {{1 {}} {0 im3_sign}}

test size-14 {a bias that the table cannot place fails its corner} -body {
    judged [pair_at] [dict create status failed row bias message "vds 0.05 V is outside the table"]
} -result {0 bias}

test size-15 {a pair dropped by its static current fails the current row} -body {
    judged [pair_at] [dict create status dropped vgs 0.6 static_ma 0.9]
} -result {0 current}

# ----------------------------------------------------------------------------
# No feasible point
# ----------------------------------------------------------------------------

test size-16 {no feasible point names the row and corner that failed most often, in either order} -body {
    set failing [results \
        [pair 10] [dict create cold [pair_at offset_sigma_mv 9] hot [pair_at gain 11]] \
        [pair 12] [dict create cold [pair_at offset_sigma_mv 9] hot [pair_at]] \
        [pair 14] [dict create cold [pair_at] hot [pair_at gain 11]] \
        [pair 16] [dict create cold [pair_at] hot [pair_at gain 11]]]
    set pairs [list [pair 10] [pair 12] [pair 14] [pair 16]]
    list [catch {::finebias::size::choose [context $pairs {cold hot}] $failing} first] $first \
        [catch {::finebias::size::choose [context [lreverse $pairs] {hot cold}] $failing} second] \
        [expr {$first eq $second}]
} -result {1 {no feasible point among 4: row gain failed most often, at corner hot (3 of 4 points)} 1 1}

test size-17 {the normalised margin counts guards from the nearer of two limits} -body {
    lmap value {0.0 9.0 -9.75 11.0} {format %.2f [::finebias::size::margin {-10.0 10.0 0.5} $value]}
} -result {19.00 1.00 -0.50 -3.00}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

test size-18 {an odd pair finger count in the grid fails (DR-18)} -body {
    set bad [dict replace $ranges pair_finger_counts {12 15}]
    list [catch {::finebias::size::grid $bad} message] $message
} -match glob -result {1 {*pair_finger_counts holds 15*even}}

test size-19 {only mirror counts with a symmetric interdigitated order are candidates} -body {
    set small [dict replace $ranges bias_ratios {1.5} mirror_ref_counts {6 8} mirror_lengths {4.0}]
    lassign [::finebias::size::grid $small] pairs mirrors
    lmap mirror $mirrors {::finebias::size::mirror_key $mirror}
} -result {8/12/4.0}

test size-20 {a ratio that no mirror draws fails} -body {
    set small [dict replace $ranges bias_ratios {1.5} mirror_ref_counts {6}]
    list [catch {::finebias::size::grid $small} message] $message
} -match glob -result {1 {*bias ratio 1.5 has no mirror*}}

test size-21 {a CFB the engine cannot model fails} -body {
    list [catch {::finebias::size::grid [dict replace $ranges cfb_sides {0 10}]} message] $message
} -match glob -result {1 {*cfb_sides holds 10*}}

# ----------------------------------------------------------------------------
# Pelgrom estimates against a hand calculation
# ----------------------------------------------------------------------------
# Per finger the kit's draw is sw_mm_vth0 / sqrt(L W); a device of N
# fingers averages N draws.  Mirror sigma is gm/I times the threshold
# difference of reference and output.  The offset adds the pair's threshold
# difference through gm Rout and the two loads through I Rout.

proc global_constant {name} {
    set text [read_text [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/continuous/models_global.spice]]
    regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value
    return $value
}

test size-22 {mirror sigma of 24 and 12 fingers at L = 4 um is the hand calculation within 1 %} -body {
    set constant [global_constant sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt]
    set finger [expr {$constant / sqrt(4.0 * 10.0)}]
    set hand [expr {100.0 * 12.0 * $finger * sqrt(1.0 / 24 + 1.0 / 12)}]
    set sizes [dict create mirror_ref_fingers 24 mirror_out_fingers 12 mirror_length 4.0]
    set found [dict get [::finebias::mismatch::mirror $sizes $ranges 12.0] mirror_pct]
    puts [format "size-22: mirror sigma %.4f %% against %.4f %% by hand" $found $hand]
    list [expr {abs($found / $hand - 1) < 0.01}] [expr {abs($found / ($hand * sqrt(2)) - 1) > 0.25}]
} -result {1 1}

test size-23 {offset sigma at one point is the hand calculation within 1 %} -body {
    # the nfet card scales its draw by three geometry factors
    set pair_constant [global_constant sw_mm_vth0_sky130_fd_pr__nfet_01v8]
    set pair_hand [expr {$pair_constant / sqrt(3.5) * (0.008 * 8 / 0.35 + 0.992) * (0.035 * 7 / 10.0 + 0.965) * (0.001 * 56 / 3.5 + 0.999)}]
    set sizes [dict create pair_fingers 20 pair_length 0.35 load_width 2.85 load_length 15.0]
    set means [dict create K1_gm 4e-3 K1_gds 6e-5 id 1.5e-4]
    set load 3000.0
    set output [expr {1.0 / (1.0 / $load + 6e-5)}]
    set pair_vth [expr {[::finebias::mismatch::vth_sigma sky130_fd_pr__nfet_01v8 0.35 10.0] * sqrt(2.0 / 20)}]
    set head [::finebias::mismatch::head_ohms 2.85]
    set body_card [global_constant sw_mm_sky130_fd_pr__res_high_po]
    set head_card [global_constant sw_mm_sky130_fd_pr__res_generic_po_head]
    set relative [expr {hypot(($load - $head) * $body_card / sqrt(2.85 * 15.0), $head * $head_card / sqrt(2.85)) / $load}]
    set hand [expr {1000.0 * hypot(4e-3 * $output * $pair_vth, 1.5e-4 * $output * sqrt(2.0) * $relative)}]
    set found [dict get [::finebias::mismatch::offset $sizes $ranges $load $means] offset_mv]
    puts [format "size-23: offset sigma %.4f mV against %.4f mV by hand" $found $hand]
    list [expr {abs($found / $hand - 1) < 0.01}] [expr {abs([::finebias::mismatch::vth_sigma sky130_fd_pr__nfet_01v8 0.35 10.0] / $pair_hand - 1) < 0.01}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Well estimate against the drawn layout
# ----------------------------------------------------------------------------

test size-24 {the well estimate of the committed pair is the drawn layout's within 1 %} -body {
    set sizes [::finebias::design::sizes]
    set pair [dict create pair_fingers [dict get $sizes pair_fingers] pair_length [dict get $sizes pair_length]]
    set estimate [::finebias::size::wells $ranges $pair]
    set drawn [::finebias::volterra::wells [file join $::project build layout wells.spice]]
    puts [format "size-24: area %.2f against %.2f um^2, perimeter %.2f against %.2f um" \
        [dict get $estimate area] [dict get $drawn area] [dict get $estimate perimeter] [dict get $drawn perimeter]]
    list [expr {abs([dict get $estimate area] / [dict get $drawn area] - 1) < 0.01}] \
        [expr {abs([dict get $estimate perimeter] / [dict get $drawn perimeter] - 1) < 0.01}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Command inputs
# ----------------------------------------------------------------------------
# The committed pair length at two corners, with the tables of the build
# copied into a root of the test's own.

set length [format %g [dict get [::finebias::design::sizes] pair_length]]
set two_corners [file join $folder two_corners.toml]

proc limits_with {path corners} {
    set text [read_text [file join $::project signoff mixer.limits.toml]]
    set blocks [split [string map {{[[corner]]} \x01} $text] \x01]
    set kept [lindex $blocks 0]
    foreach block [lrange $blocks 1 end] {
        regexp -line {^name\s*=\s*"([^"]+)"} $block -> name
        set at [string first {[[spec]]} $block]
        if {[dict exists $corners $name]} {
            set body [expr {$at >= 0 ? [string range $block 0 $at-1] : $block}]
            foreach {key value} [dict get $corners $name] {
                regsub -line "^$key\\s*=.*$" $body "$key = $value" body
            }
            append kept {[[corner]]} $body
        }
        if {$at >= 0} { append kept [string range $block $at end] }
    }
    return [write_text $path $kept]
}
limits_with $two_corners {tt_cold {} ss_hot {}}

proc tables_root {name corners} {
    set root [file join $::folder $name]
    foreach {corner source} $corners {
        set target [::finebias::table::path $root $::length $corner]
        file mkdir [file dirname $target]
        if {$source ne ""} {
            file copy -force [::finebias::table::path $::project $::length $source] $target
        }
    }
    return $root
}

proc ranges_file {name settings} {
    set text [read_text [file join $::project design ranges.tcl]]
    append text \n "set pair_lengths {$::length}" \n "set pair_finger_counts {20}" \n \
        "set bias_ratios {0.5}" \n "set mirror_ref_counts {24}" \n "set mirror_lengths {4.0}" \n \
        "set load_lengths {15.0}" \n
    dict for {key value} $settings {
        append text "set $key {$value}" \n
    }
    return [write_text [file join $::folder $name.tcl] $text]
}

proc size_run {name tables limits ranges} {
    set design [file join $::folder $name mixer.tcl]
    set doc [file join $::folder $name sizing.md]
    lassign [run_program tclsh $::finebias size --tables $tables --limits $limits --ranges $ranges \
        --design $design --doc $doc --work [file join $::folder $name work]] status output
    set last [lindex [split [string trim $output] \n] end]
    return [list $status $last [file exists $design] [file exists $doc]]
}

test size-25 {a missing table fails with its path and writes nothing} -body {
    size_run missing [tables_root missing {tt_cold tt_cold ss_hot {}}] $two_corners [ranges_file plain {}]
} -match glob -result {1 {finebias: *ss_hot.tsv: no such coefficient table*} 0 0}

test size-26 {a garbled table fails with its line and writes nothing} -body {
    set root [tables_root garbled {tt_cold tt_cold ss_hot ss_hot}]
    set path [::finebias::table::path $root $length ss_hot]
    set lines [split [read_text $path] \n]
    lset lines 5 [regsub {^(\S+\t\S+\t\S+\t)\S+} [lindex $lines 5] {\1garbage}]
    write_text $path [join $lines \n]
    size_run garbled $root $two_corners [ranges_file plain {}]
} -match glob -result {1 {finebias: *ss_hot.tsv line 6: 'garbage' is not a finite number} 0 0}

test size-27 {a corner of the kit nokit fails and writes nothing} -body {
    set limits [limits_with [file join $folder nokit.toml] {tt_cold {} ss_hot {name {"nokit"} process {"nokit"}}}]
    size_run nokit [tables_root nokit {tt_cold tt_cold nokit ss_hot}] $limits [ranges_file plain {}]
} -match glob -result {1 {finebias: *nokit*} 0 0}

test size-28 {an empty range fails and writes nothing} -body {
    size_run empty [tables_root empty {tt_cold tt_cold ss_hot ss_hot}] $two_corners [ranges_file empty {load_lengths {}}]
} -match glob -result {1 {finebias: *load_lengths*} 0 0}

# ----------------------------------------------------------------------------
# DR-15: the halved mirror on the sized block
# ----------------------------------------------------------------------------
# The fault patch halves mirror_out_fingers and keeps bias_ratio, so the
# engine sees half the replica current.  Its gain loss is what the fault's
# gain entry rests on; bias_current catches the fault whatever the gain.

test size-29 {the half-width mirror patch halves the engine's bias current and costs over 3 dB at ss_hot} -body {
    set design [file join $folder faulted mixer.tcl]
    file mkdir [file dirname $design]
    file copy -force [file join $::project design mixer.tcl] $design
    set patch [file join $::project tests faults mirror_half_width.patch]
    lassign [run_program patch -s -d [file dirname $design] -p2 -i $patch] status output
    if {$status} { error "the patch does not apply: $output" }
    set sizes [::finebias::design::sizes]
    set faulted [::finebias::design::sizes $design]
    set table [::finebias::table::read [::finebias::table::path $::project [dict get $sizes pair_length] ss_hot]]
    set conditions [::finebias::limits::corner ss_hot]
    set wells [::finebias::volterra::wells [file join $::project build layout wells.spice]]
    set gains {}
    set currents {}
    foreach chosen [list $sizes $faulted] {
        set circuit [::finebias::volterra::circuit $chosen $ranges $table $conditions $wells]
        lappend currents [dict get $circuit bias_amps]
        lappend gains [dict get [::finebias::volterra::pumped $table $circuit] gain_db]
    }
    puts [format "size-29: ss_hot gain %.2f dB, %.2f dB with the halved mirror" {*}$gains]
    list [expr {[dict get $faulted bias_ratio] == [dict get $sizes bias_ratio]}] \
        [format %.3f [expr {[lindex $currents 1] / [lindex $currents 0]}]] \
        [expr {[lindex $gains 0] - [lindex $gains 1] > 3.0}]
} -result {1 0.500 1}

cleanupTests
