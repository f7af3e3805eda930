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
