# ============================================================================
# mismatch.tcl    Pelgrom estimates from the kit's mismatch cards
# ============================================================================

namespace eval ::finebias::mismatch {
    variable kit_folder sky130A/libs.tech/combined/continuous
    variable pair_model   sky130_fd_pr__nfet_01v8
    variable mirror_model sky130_fd_pr__pfet_01v8_lvt
    variable resistor     sky130_fd_pr__res_high_po
}

# ----------------------------------------------------------------------------
# Kit cards
# ----------------------------------------------------------------------------

# The kit's files and what is worked out from them are kept for the run,
# because the sizer asks for the same cards thousands of times.  A caller
# that changes the kit under a running process forgets them first.
proc ::finebias::mismatch::forget {} {
    variable texts
    variable sigmas
    variable heads
    array unset texts
    array unset sigmas
    array unset heads
}

proc ::finebias::mismatch::kit_text {name} {
    variable kit_folder
    variable texts
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it names the folder that holds sky130A"
    }
    set path [file join $::env(PDK_ROOT) $kit_folder $name]
    if {[info exists texts($path)]} {
        return $texts($path)
    }
    if {![file readable $path]} {
        error "no kit file [file join {$PDK_ROOT} $kit_folder $name]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set texts($path) $text
    return $text
}

# A matching constant of models_global.spice, such as
# sw_mm_vth0_sky130_fd_pr__nfet_01v8.
proc ::finebias::mismatch::constant {globals name} {
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+?)\\s*(;.*)?$" $globals -> value]
            || ![string is double -strict $value]} {
        error "the kit's models_global.spice sets no number $name"
    }
    return $value
}

# The text of one subcircuit, from its .subckt line to its .ends.
proc ::finebias::mismatch::subcircuit {text model} {
    if {![regexp -indices -line "^\\.subckt\\s+$model\\s.*$" $text start]} {
        error "the kit defines no subcircuit $model"
    }
    set from [lindex $start 0]
    if {![regexp -indices -start $from -line "^\\.ends\\M.*$" $text stop]} {
        error "the kit's subcircuit $model has no .ends"
    }
    return [string range $text $from [lindex $stop 1]]
}

# The braced expression of one parameter inside a subcircuit.
proc ::finebias::mismatch::expression {block name model} {
    if {![regexp -line "^\\+?\\s*$name\\s*=\\s*\\{(.*)\\}\\s*$" $block -> body]} {
        error "the kit's subcircuit $model has no expression for $name"
    }
    return $body
}

# A kit expression as a Tcl expression: the Gaussian draw becomes $gauss,
# the geometry l, w and mult take the given values, matching constants
# their values, the switches and factors of mismatch 1, and every other
# parameter (the corner and process shifts) 0, so only the draw remains.
proc ::finebias::mismatch::translate {body globals values} {
    regsub -all -nocase {agauss\([^()]*\)} $body {$gauss} body
    set result ""
    set rest $body
    while {[regexp -indices {[A-Za-z_][A-Za-z0-9_]*} $rest match]} {
        lassign $match first last
        set name [string range $rest $first $last]
        append result [string range $rest 0 [expr {$first - 1}]]
        set after [string range $rest [expr {$last + 1}] end]
        if {[string index $result end] eq "\$" || [string index [string trimleft $after] 0] eq "("} {
            append result $name
        } elseif {[dict exists $values $name]} {
            append result "([dict get $values $name])"
        } elseif {[string match -nocase sw_mm_* $name]} {
            append result "([constant $globals $name])"
        } elseif {[string tolower $name] in {mismatch_factor mc_mm_switch}} {
            append result "(1.0)"
        } else {
            append result "(0.0)"
        }
        set rest $after
    }
    append result $rest
    return $result
}

# Standard deviation of the threshold shift of one instance of a kit MOS
# of the given length and width (um), from the draw's weight in its delvto.
proc ::finebias::mismatch::vth_sigma {model length width} {
    variable sigmas
    set key [list $model [expr {double($length)}] [expr {double($width)}]]
    if {![info exists sigmas($key)]} {
        set sigmas($key) [kit_vth_sigma $model $length $width]
    }
    return $sigmas($key)
}

proc ::finebias::mismatch::kit_vth_sigma {model length width} {
    set globals [kit_text models_global.spice]
    set block [subcircuit [kit_text models_fet.spice] $model]
    set delvto [expression $block delvto $model]
    set values [dict create l [expr {double($length)}] w [expr {double($width)}] mult 1.0]
    if {[regexp {\mswx_vth\M} $delvto]} {
        dict set values swx_vth [translate [expression $block swx_vth $model] $globals $values]
    }
    set formula [translate $delvto $globals $values]
    set results {}
    foreach gauss {0.0 1.0} {
        if {[catch {expr $formula} value]} {
            error "the kit's delvto of $model cannot be evaluated: $value"
        }
        lappend results $value
    }
    set sigma [expr {abs([lindex $results 1] - [lindex $results 0])}]
    if {!($sigma > 0)} {
        error "the kit's delvto of $model carries no mismatch draw"
    }
    return $sigma
}

# Relative standard deviation of a res_high_po of the given width and body
# length (um) whose head and body carry the given ohms: the body card
# scales with 1/sqrt(w l) and the head card with 1/sqrt(w).
proc ::finebias::mismatch::resistor_sigma {width length body_ohms head_ohms} {
    variable resistor
    set globals [kit_text models_global.spice]
    set body [constant $globals sw_mm_${resistor}]
    set head [constant $globals sw_mm_sky130_fd_pr__res_generic_po_head]
    set body_sigma [expr {$body_ohms * $body / sqrt($width * $length)}]
    set head_sigma [expr {$head_ohms * $head / sqrt($width)}]
    return [expr {hypot($body_sigma, $head_sigma) / ($body_ohms + $head_ohms)}]
}

# Head resistance of a res_high_po of the given width at nominal process,
# from the kit's rhead_ps and the width it gives the head.
proc ::finebias::mismatch::head_ohms {width} {
    variable heads
    if {![info exists heads($width)]} {
        set heads($width) [kit_head_ohms $width]
    }
    return $heads($width)
}

proc ::finebias::mismatch::kit_head_ohms {width} {
    variable resistor
    set block [subcircuit [kit_text models_resistors.spice] $resistor]
    if {![regexp -line {^\+\s*rhead_ps\s*=\s*(\S+)} $block -> sheet] || ![string is double -strict $sheet]} {
        error "the kit's subcircuit $resistor sets no rhead_ps"
    }
    if {![regexp {rhead\s+\S+\s+\S+\s+rhead_model\s+w\s*=\s*\{weff\+([0-9.]+)\}} $block -> extra]} {
        error "the kit's subcircuit $resistor gives its head no width"
    }
    return [expr {$sheet / ($width + $extra)}]
}

# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------

# Mean gm, gds and drain current of one pair device over the LO cycle of
# the pumped engine's steady state.
proc ::finebias::mismatch::cycle_means {table circuit} {
    set circuit [::finebias::volterra::bias $table $circuit]
    set cycle [::finebias::volterra::lo_cycle $table $circuit]
    return [dict values [::finebias::volterra::cycle_means $table $circuit $cycle]]
}

# Standard deviation of the mirror error in percent: the threshold draws of
# the reference and output fingers through gm/I of one finger.  Every finger
# is an instance of its own in the extracted netlist, so a device of N
# fingers averages N independent draws.
proc ::finebias::mismatch::mirror {sizes ranges gm_per_amp} {
    variable mirror_model
    dict with sizes {}
    set finger [vth_sigma $mirror_model $mirror_length [dict get $ranges mirror_finger_width]]
    set mirror_vth [expr {$finger * sqrt(1.0 / $mirror_ref_fingers + 1.0 / $mirror_out_fingers)}]
    return [dict create mirror_pct [expr {100.0 * $gm_per_amp * $mirror_vth}] \
        mirror_finger_mv [expr {1000.0 * $finger}] mirror_gm_per_amp $gm_per_amp]
}

# Standard deviation of the IF offset in mV: the pair's threshold difference
# through the LO cycle's mean gm and the output resistance, and the two
# loads, each body and head drawn apart, through the mean drain current.
proc ::finebias::mismatch::offset {sizes ranges load means} {
    variable pair_model
    dict with sizes {}
    set gm [dict get $means K1_gm]
    set gds [dict get $means K1_gds]
    set current [dict get $means id]
    set output [expr {1.0 / (1.0 / $load + $gds)}]
    set pair_finger [vth_sigma $pair_model $pair_length [dict get $ranges finger_width]]
    set pair_vth [expr {$pair_finger * sqrt(2.0 / $pair_fingers)}]
    set from_pair [expr {$gm * $output * $pair_vth}]

    set head [head_ohms $load_width]
    set relative [resistor_sigma $load_width $load_length [expr {$load - $head}] $head]
    set from_loads [expr {$current * $load * sqrt(2.0) * $relative * $output / $load}]
    return [dict create offset_mv [expr {1000.0 * hypot($from_pair, $from_loads)}] \
        pair_finger_mv [expr {1000.0 * $pair_finger}] pair_gain [expr {$gm * $output}] \
        offset_pair_mv [expr {1000.0 * $from_pair}] offset_loads_mv [expr {1000.0 * $from_loads}] \
        load_sigma_pct [expr {100.0 * $relative}] drain_amps $current]
}

# Both estimates at one corner, from the kit's cards, the coefficient table
# and its mirror diode.
proc ::finebias::mismatch::estimate {table circuit sizes ranges} {
    set biased [::finebias::volterra::bias $table $circuit]
    set cycle [::finebias::volterra::lo_cycle $table $biased]
    set means [::finebias::volterra::cycle_means $table $biased $cycle]
    set gm_per_amp [::finebias::table::header $table mirror_gm_per_amp]
    return [dict merge [mirror $sizes $ranges $gm_per_amp] \
        [offset $sizes $ranges [dict get $circuit rl] $means]]
}
