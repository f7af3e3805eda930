# ============================================================================
# design.tcl    reading design/mixer.tcl and design/ranges.tcl
# ============================================================================

namespace eval ::finebias::design {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # key  kind  (count: whole number >= 1, size: real > 0, option: real >= 0)
    variable sizes {
        pair_fingers        count
        pair_length         size
        replica_fingers     count
        mirror_length       size
        mirror_ref_fingers  count
        mirror_out_fingers  count
        bias_ratio          size
        load_width          size
        load_length         size
        gate_res_width      size
        gate_res_length     size
        well_res_width      size
        well_res_length     size
        cin_width           size
        cin_length          size
        cfb_width           option
        cfb_length          option
    }
    variable ranges {
        finger_width        size
        mirror_finger_width size
        pair_lengths        list
        mirror_lengths      list
        diffusion_strip     size
        vgs_range           list
        vds_range           list
        vbs_range           list
        window_points       count
        window_steps        list
        source_ohms         size
        couple_farads       size
        rf_pin_ohms         size
        pair_finger_counts  list
        bias_ratios         list
        mirror_ref_counts   list
        load_lengths        list
        cfb_sides           list
        replica_fingers     count
        load_width          size
        gate_res_width      size
        gate_res_length     size
        well_res_width      size
        well_res_length     size
        cin_width           size
        cin_length          size
    }
}

# Run a design file in a safe interpreter and return its variables as a dict,
# checked against the table of keys.  Errors are one line naming the file.
proc ::finebias::design::read_file {path table} {
    set name [file tail $path]
    if {![file readable $path]} {
        error "$path: no such design file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sandbox [interp create -safe]
    try {
        if {[catch {$sandbox eval $text} message]} {
            error "$path: [lindex [split $message \n] 0]"
        }
        set found [dict create]
        foreach {key kind} $table {
            if {![$sandbox eval [list info exists $key]]} {
                error "$path: $key is not set"
            }
            set value [$sandbox eval [list set $key]]
            check_value $path $key $kind $value
            dict set found $key $value
        }
    } finally {
        interp delete $sandbox
    }
    return $found
}

proc ::finebias::design::check_value {path key kind value} {
    switch -- $kind {
        count {
            set good [expr {[string is integer -strict $value] && $value >= 1}]
            set words "a whole number of 1 or more"
        }
        size {
            set good [expr {[string is double -strict $value] && $value > 0}]
            set words "a number above 0"
        }
        option {
            set good [expr {[string is double -strict $value] && $value >= 0}]
            set words "a number of 0 or more"
        }
        list {
            set good [expr {[string is list $value] && [llength $value] > 0}]
            foreach item $value {
                if {![string is double -strict $item]} { set good 0 }
            }
            set words "a list of numbers"
        }
    }
    if {!$good} {
        error "$path: $key is '$value', not $words"
    }
}

proc ::finebias::design::sizes {{path ""}} {
    variable root
    variable sizes
    if {$path eq ""} { set path [file join $root design mixer.tcl] }
    set found [read_file $path $sizes]
    if {([dict get $found cfb_width] > 0) != ([dict get $found cfb_length] > 0)} {
        error "$path: cfb_width and cfb_length are both 0 or both above 0"
    }
    # Each pair device is drawn as two equal halves of a cross-quad.
    if {[dict get $found pair_fingers] % 2} {
        error "$path: pair_fingers is [dict get $found pair_fingers]; each pair device is drawn as two equal halves, so it must be even"
    }
    return $found
}

proc ::finebias::design::ranges {{path ""}} {
    variable root
    variable ranges
    if {$path eq ""} { set path [file join $root design ranges.tcl] }
    return [read_file $path $ranges]
}

# ----------------------------------------------------------------------------
# Mirror pair order
# ----------------------------------------------------------------------------

# The mirror's reference (A) and output (B) fingers share one row, in pairs
# round a shared drain strip.  The device with fewer pairs is spread evenly
# and mirrored about the centre (the reference on a tie), so the order is a
# palindrome: 8 + 12 fingers give B A B A B B A B A B.  The layout draws this
# order and the sizer keeps only the counts that have one.
#
# Order of the finger pairs along the row, from the finger counts of the two
# devices: a list of A (reference) and B (output).
proc ::finebias::design::mirror_order {ref_fingers out_fingers} {
    foreach {key count} [list mirror_ref_fingers $ref_fingers mirror_out_fingers $out_fingers] {
        if {![string is integer -strict $count] || $count < 2 || $count % 2} {
            error "$key is $count; the interdigitated mirror needs an even count of at least 2 fingers"
        }
    }
    set ref_pairs [expr {$ref_fingers / 2}]
    set out_pairs [expr {$out_fingers / 2}]
    if {$ref_pairs % 2 && $out_pairs % 2} {
        error "mirror_ref_fingers $ref_fingers and mirror_out_fingers $out_fingers make $ref_pairs and\
            $out_pairs pairs; a symmetric row needs at least one even pair count"
    }

    set total [expr {$ref_pairs + $out_pairs}]
    if {$ref_pairs <= $out_pairs} {
        lassign [list A B $ref_pairs] few many spread
    } else {
        lassign [list B A $out_pairs] few many spread
    }
    set row [lrepeat $total $many]
    for {set k 0} {$k < $spread / 2} {incr k} {
        set at [expr {(2 * $k + 1) * $total / (2 * $spread)}]
        lset row $at $few
        lset row [expr {$total - 1 - $at}] $few
    }
    if {$spread % 2} {
        lset row [expr {($total - 1) / 2}] $few
    }
    return $row
}
