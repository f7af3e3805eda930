# ============================================================================
# second_sim.test    benches against a second simulation and hand values
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project benches fft_lib.tcl]
source [file join $::project finebias limits.tcl]

set folder [scratch second_sim]
set ::env(OMP_NUM_THREADS) 1

# ----------------------------------------------------------------------------
# Decks outside the sign-off command
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Supply, temperature, process and parameters of one corner of the limits.
proc corner_conditions {name} {
    return [::finebias::limits::corner $name]
}

# A bench as a plain ngspice deck: kit library, temperature and cells ahead
# of the bench, and the corner's parameters after it as the sign-off
# command places them.
proc plain_deck {bench cells includes conditions {control {}}} {
    set lines [list "* [file tail $bench] outside the sign-off command"]
    lappend lines ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $conditions process]"
    lappend lines ".temp [dict get $conditions temp]"
    if {[dict exists $includes build/views/mixer.spice]} {
        lappend lines ".control" "pre_osdi [file join $::project build views mixer.osdi]" ".endc"
    }
    foreach cell $cells { lappend lines ".include $cell" }

    set body [lrange [split [read_text $bench] \n] 1 end]
    foreach line $body {
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            if {![dict exists $includes $relative]} {
                error "[file tail $bench] includes $relative, which the test does not provide"
            }
            set line ".include [dict get $includes $relative]"
        }
        if {[string trim $line] eq ".endc"} { lappend lines {*}$control }
        if {[string trim $line] ne ".end"} { lappend lines $line }
    }

    lappend lines ".param vdd=[dict get $conditions vdd]"
    dict for {key value} [dict get $conditions params] {
        lappend lines ".param $key=$value"
    }
    lappend lines ".end" ""
    return [join $lines \n]
}

# Run ngspice on a deck in its own folder; returns the log text.
proc ngspice_run {folder text} {
    file mkdir $folder
    write_text [file join $folder deck.sp] $text
    set here [pwd]
    cd $folder
    try {
        catch {exec ngspice -b deck.sp > run.log 2>@1}
    } finally {
        cd $here
    }
    return [read_text [file join $folder run.log]]
}

proc ngspice_errors {log} {
    return [regexp -all -line -nocase {^\s*(error|fatal)\M} $log]
}

proc printed {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in the output"
    }
    return $value
}

set bench_params [file join $folder emit params.spice]
run_program tclsh [file join $::project bin finebias] emit --out [file join $folder emit] --params $bench_params
set cells [list [file join $::project cells mixer_bias.spice] [file join $::project cells mixer.spice]]
set includes [dict create \
    build/emit/params.spice  $bench_params \
    build/layout/wells.spice [file join $::cases wells.spice] \
    benches/pw2dn.spice      [file join $::project benches pw2dn.spice] \
    benches/passives.spice   [file join $::project benches passives.spice] \
    build/views/mixer.spice  [file join $::project build views mixer.spice]]

# ----------------------------------------------------------------------------
# Two-tone figures against ngspice's own FFT
# ----------------------------------------------------------------------------
# The lower-level window of the same run is resampled at 2^17 points and
# passed to ngspice's fft with no window function.  Gain must agree within
# 0.5 dB and the IM3 level within 1.5 dB, which a factor of two in amplitude
# (6 dB) exceeds.
set fine_control {
    setplot $tran_plot
    let lin-tstart = window2_start
    let lin-tstop  = window2_start + 131071 * grid_step / 4
    let lin-tstep  = grid_step / 4
    linearize v(ifp) v(ifn) v(rf)
    let if_differential = v(ifp) - v(ifn)
    let rf_pin = v(rf)
    set specwindow = none
    fft if_differential rf_pin
    let if_magnitude = mag(if_differential)
    let rf_magnitude = mag(rf_pin)
    wrdata fine.dat if_magnitude rf_magnitude
}

test second-1 {twotone gain and IM3 agree with ngspice's fft of the same run} -body {
    set run [file join $folder twotone]
    set deck [plain_deck [file join $::project benches twotone.sp] $cells $includes \
        [corner_conditions tt] [split [string trim $fine_control] \n]]
    set log [ngspice_run $run $deck]
    if {[ngspice_errors $log]} {
        error "ngspice failed, see [file join $run run.log]"
    }

    set spectrum [dict create]
    foreach line [lrange [split [string trim [read_text [file join $run fine.dat]]] \n] 1 end] {
        lassign $line frequency if_magnitude rf_magnitude
        dict set spectrum [expr {round($frequency * 1e-6 * 131071.0 / 131072.0)}] [list $if_magnitude $rf_magnitude]
    }
    set reference_gain [expr {20 * log10([lindex [dict get $spectrum 10] 0] / [lindex [dict get $spectrum 1400] 1])}]
    set reference_im3 [::fft::im3_db [dict create \
        im3_low [lindex [dict get $spectrum 9] 0] im3_high [lindex [dict get $spectrum 12] 0]]]

    lassign [run_program env SIGNOFF_DIR=$run SIGNOFF_F_LO=1.39e9 SIGNOFF_F_RF=1.4e9 SIGNOFF_F_STEP=1e6 \
        tclsh [file join $::project benches fft.tcl]] status output
    if {$status} {
        error "post script failed: $output"
    }
    set post_gain [printed $output gain_db]
    set params [dict get [corner_conditions tt] params]
    set post_im3 [::fft::im3_db [::fft::tones [::fft::read_window [file join $run window2.dat]] \
        [dict get $params f_lo] [dict get $params f_rf] [dict get $params f_step]]]

    list [expr {abs($post_gain - $reference_gain) <= 0.5}] [expr {abs($post_im3 - $reference_im3) <= 1.5}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Supply bench on linear stand-ins
# ----------------------------------------------------------------------------
# With the stand-in cells every figure follows from Ohm's law: 0.5 mA in
# 2 kohm and 10 uA into IREF at 1 V, IREF at 1 V less 30 kohm times 10 uA,
# and a mirror output of 1.2 times IREF plus (1 V - 0.55 V) / 100 kohm.
proc bench_ratio {{path ""}} {
    if {$path eq ""} { set path $::bench_params }
    if {![regexp -line {^\.param\s+mirror_ratio\s*=\s*([0-9.eE+-]+)\s*$} [read_text $path] -> ratio]} {
        error "$path holds no mirror_ratio"
    }
    return $ratio
}

test second-2 {the committed design intends the ratio its fingers draw, and its bench parameters carry it} -body {
    set sandbox [interp create -safe]
    try {
        interp invokehidden $sandbox source [file join $::project design mixer.tcl]
        set drawn [expr {double([$sandbox eval {set mirror_out_fingers}]) / [$sandbox eval {set mirror_ref_fingers}]}]
        set intended [$sandbox eval {set bias_ratio}]
    } finally {
        interp delete $sandbox
    }
    list [expr {abs($intended - $drawn) < 1e-9}] [expr {abs([bench_ratio] - $intended) < 1e-9}]
} -result {1 1}

test second-3 {supply figures match Ohm's law on stand-in cells} -body {
    set run [file join $folder supply]
    set conditions [corner_conditions tt]
    set log [ngspice_run $run [plain_deck [file join $::project benches supply.sp] \
        [list [file join $::cases supply_stubs.spice]] $includes $conditions]]
    if {[ngspice_errors $log]} {
        error "ngspice failed, see [file join $run run.log]"
    }
    set vdd [dict get $conditions vdd]
    set iref [dict get $conditions params iref]
    set idd [expr {1e3 * ($vdd / 2e3 + $iref)}]
    set output [expr {1.2 * $iref + ($vdd - 0.55) / 100e3}]
    set expected [dict create \
        idd_standby_ma  $idd \
        idd_ma          $idd \
        v_iref          [expr {$vdd - 30e3 * $iref}] \
        ibias_error_pct [expr {100 * ($output / ([bench_ratio] * $iref) - 1)}]]
    set results {}
    dict for {name value} $expected {
        lappend results $name [expr {abs([printed $log $name] - $value) <= 1e-3 * abs($value)}]
    }
    set results
} -result {idd_standby_ma 1 idd_ma 1 v_iref 1 ibias_error_pct 1}

# ----------------------------------------------------------------------------
# Missing and garbled well sizes
# ----------------------------------------------------------------------------

test second-4 {a missing well file stops the twotone deck} -body {
    set run [file join $folder no_wells]
    set missing [dict replace $includes build/layout/wells.spice [file join $folder none.spice]]
    set log [ngspice_run $run [plain_deck [file join $::project benches twotone.sp] $cells $missing [corner_conditions tt]]]
    list [expr {[ngspice_errors $log] > 0}] [file exists [file join $run window1.dat]]
} -result {1 0}

test second-5 {a well file without the LON well stops the twotone deck} -body {
    set run [file join $folder half_wells]
    file mkdir $run
    set wells [write_text [file join $run wells.spice] ".param lop_well_area=200 lop_well_perim=60\n"]
    set garbled [dict replace $includes build/layout/wells.spice $wells]
    set log [ngspice_run $run [plain_deck [file join $::project benches twotone.sp] $cells $garbled [corner_conditions tt]]]
    list [expr {[ngspice_errors $log] > 0}] [file exists [file join $run window1.dat]]
} -result {1 0}

test second-6 {an unknown corner fails rather than running with no parameters} -body {
    list [catch {corner_conditions no_such_corner} message] $message
} -result {1 {no corner no_such_corner in signoff/mixer.limits.toml}}

# ----------------------------------------------------------------------------
# Mismatch bench against hand values
# ----------------------------------------------------------------------------
# The mismatch deck runs without mismatch on cells with one planted
# asymmetry.  Its window mean of V(IFN) gives the load current,
# ::finebias::emit::poly_ohms the resistance step, and the pair's mean
# output conductance over the LO cycle (from the tt table of the committed pair length) the
# divider that the drain's own gds makes with the load.

foreach name {design fit emit complex table volterra mismatch} {
    source [file join $::project finebias $name.tcl]
}

# A copy of an emitted netlist with one line rewritten.
proc planted {name cell pattern replacement} {
    set text [read_text [file join $::project cells $cell.spice]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "cells/$cell.spice has no line matching $pattern"
    }
    return [write_text [file join $::folder $name.spice] $text]
}

set mismatch_control {
    meas tran ifn_mean avg v(ifn) from=$&window_start to=$&window_stop
    print ifn_mean
}

proc mismatch_run {name cells} {
    set run [file join $::folder $name]
    set log [ngspice_run $run [plain_deck [file join $::project benches mismatch.sp] $cells $::includes \
        [corner_conditions tt] [split [string trim $::mismatch_control] \n]]]
    if {[ngspice_errors $log]} {
        error "ngspice failed, see [file join $run run.log]"
    }
    return $log
}

test second-7 {a load 1 % longer gives the offset that its current times the step predicts, IFP low, within 10 %} -body {
    set sizes [::finebias::design::sizes]
    set width [dict get $sizes load_width]
    set length [dict get $sizes load_length]
    set longer [expr {1.01 * $length}]
    set mixer [planted long_load mixer {^XRL1 (VDD IFP VSS \S+) L=\S+$} "XRL1 \\1 L=[format %.6g $longer]"]
    set log [mismatch_run long_load [list [file join $::project cells mixer_bias.spice] $mixer]]
    set nominal [::finebias::emit::poly_ohms $width $length]
    set step [expr {[::finebias::emit::poly_ohms $width $longer] - $nominal}]
    set current [expr {(1.0 - [printed $log ifn_mean]) / $nominal}]
    set table [::finebias::table::read [::finebias::table::path $::project [dict get $sizes pair_length] tt]]
    set circuit [::finebias::volterra::circuit $sizes [::finebias::design::ranges] $table [corner_conditions tt] \
        [::finebias::volterra::wells [file join $::project build layout wells.spice]]]
    set gds [lindex [::finebias::mismatch::cycle_means $table $circuit] 1]
    set hand [expr {-1000.0 * $current * $step / (1.0 + $gds * $nominal)}]
    set found [printed $log offset_mv]
    puts [format "second-7: offset %.4f mV, hand %.4f mV" $found $hand]
    list [expr {$found < 0}] [expr {abs($found / $hand - 1) < 0.1}]
} -result {1 1}

test second-8 {an output device one finger short gives the mirror error of its finger ratio, negative} -body {
    set bias [file join $::project cells mixer_bias.spice]
    set mixer [file join $::project cells mixer.spice]
    set out [dict get [::finebias::design::sizes] mirror_out_fingers]
    set fewer [expr {$out - 1}]
    set ratio [expr {double($fewer) / $out}]
    set width [expr {10 * $fewer}]
    set short [planted short_mirror mixer_bias {^XMO IOUT IREF VDD VDD (\S+) W=\S+ L=(\S+) nf=\S+ .*$} \
        "XMO IOUT IREF VDD VDD \\1 W=$width L=\\2 nf=$fewer [::finebias::emit::diffusion $width $fewer 0.29]"]
    set nominal [printed [mismatch_run nominal_mirror [list $bias $mixer]] mirror_pct]
    set found [printed [mismatch_run short_mirror [list $short $mixer]] mirror_pct]
    set hand [expr {100.0 * ($ratio * (1 + $nominal / 100.0) - 1)}]
    puts [format "second-8: mirror error %.3f %% with %d fingers, %.3f %% with %d, hand %.3f %%" $found $fewer $nominal $out $hand]
    list [expr {$found < $nominal}] [expr {abs(($found - $nominal) / ($hand - $nominal) - 1) < 0.02}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Intended mirror ratio
# ----------------------------------------------------------------------------
# The supply bench holds the mirror output to mirror_ratio of the bench
# parameters, which the emitter takes from bias_ratio.  Its bias current
# error therefore follows the finger ratio over bias_ratio, from the
# committed design's own error at the same corner.

test second-9 {the half-width fault changes the mirror_out_fingers line alone and keeps bias_ratio} -body {
    set copy [file join $folder fault]
    file mkdir $copy
    file copy [file join $::project design] $copy
    lassign [run_program patch -d $copy -p1 -i [file join $::project tests faults mirror_half_width.patch]] status output
    if {$status} {
        error "the patch did not apply: $output"
    }
    set before [split [read_text [file join $::project design mixer.tcl]] \n]
    set after [split [read_text [file join $copy design mixer.tcl]] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} { lappend changed $old $new }
    }
    set sizes [::finebias::design::sizes]
    set out [dict get $sizes mirror_out_fingers]
    list [expr {$changed eq [list [format "set %-20s %s" mirror_out_fingers $out] [format "set %-20s %s" mirror_out_fingers [expr {$out / 2}]]]}] \
        [expr {[dict get [::finebias::design::sizes [file join $copy design mixer.tcl]] bias_ratio] == [dict get $sizes bias_ratio]}]
} -result {1 1}

# The committed design with some settings replaced, emitted into its own
# folder with its bench parameters.
proc ratio_variant {name changes} {
    set out [file join $::folder ratio_$name]
    file mkdir $out
    set text [read_text [file join $::project design mixer.tcl]]
    foreach {key value} $changes {
        if {![regsub -line "^set $key\\s+\\S+" $text [format "set %-20s %s" $key $value] text]} {
            error "design/mixer.tcl sets no $key"
        }
    }
    set design [write_text [file join $out design.tcl] $text]
    lassign [run_program tclsh [file join $::project bin finebias] emit --design $design \
        --out $out --params [file join $out params.spice]] status output
    if {$status} {
        error "emit failed: $output"
    }
    return $out
}

# ibias_error_pct of the supply bench at tt on a variant's schematic.
proc supply_error {out} {
    set cells [list [file join $out mixer_bias.spice] [file join $out mixer.spice]]
    set includes [dict replace $::includes build/emit/params.spice [file join $out params.spice]]
    set run [file join $out supply]
    set log [ngspice_run $run [plain_deck [file join $::project benches supply.sp] $cells $includes [corner_conditions tt]]]
    if {[ngspice_errors $log]} {
        error "ngspice failed, see [file join $run run.log]"
    }
    return [printed $log ibias_error_pct]
}

test second-10 {the bias current error follows the finger ratio over bias_ratio, within 1 point} -body {
    set committed [supply_error [ratio_variant committed {}]]
    set results {}
    set sizes [::finebias::design::sizes]
    set fewer [expr {[dict get $sizes mirror_out_fingers] - 4}]
    set lower [expr {0.8 * [dict get $sizes bias_ratio]}]
    foreach {name changes sign} [list \
        fewer_fingers [list mirror_out_fingers $fewer] -1 \
        lower_ratio   [list bias_ratio $lower]          1] {
        set out [ratio_variant $name $changes]
        set sizes [::finebias::design::sizes [file join $out design.tcl]]
        set drawn [expr {double([dict get $sizes mirror_out_fingers]) / [dict get $sizes mirror_ref_fingers]}]
        set intended [bench_ratio [file join $out params.spice]]
        set found [supply_error $out]
        set hand [expr {100.0 * ((1 + $committed / 100.0) * $drawn / $intended - 1)}]
        puts [format "second-10: %s bias error %.3f %%, hand %.3f %% from %.3f %% committed" $name $found $hand $committed]
        lappend results $name [expr {$sign * $found > 0}] [expr {abs($found - $hand) <= 1.0}]
    }
    set results
} -result {fewer_fingers 1 1 lower_ratio 1 1}

file delete -force $folder
cleanupTests
