# ============================================================================
# ports_lib.tcl    port impedances from the ports testbench's .ac files
# ============================================================================

namespace eval ::ports {
    # File, frequency parameter and the block's and the model's vectors of
    # each port, as wrdata names them
    variable ports {
        rf {ports_rf.dat f_rf v(rf)      v(rf_v)}
        lo {ports_lo.dat f_lo v(lop,lon) v(lop_v,lon_v)}
        if {ports_if.dat f_if v(ifp,ifn) v(ifp_v,ifn_v)}
    }
    variable number_pattern {^[-+]?\d\.\d+[eE][-+]\d+$}

    # Relative tolerance on the frequency that a file must hold
    variable frequency_tolerance 1e-9
}

# ----------------------------------------------------------------------------
# One .ac file
# ----------------------------------------------------------------------------
# wrdata writes a complex vector as two columns of one name, real part first,
# after the frequency.  The file must hold exactly one point, at frequency.
# Returns a dict of vector name to {real imaginary}, in ohms for a 1 A drive.
proc ::ports::read_point {path frequency vectors} {
    variable number_pattern
    variable frequency_tolerance
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such .ac file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set expected [list frequency]
    foreach vector $vectors {
        lappend expected $vector $vector
    }
    if {[llength $lines] != 2} {
        error "$path: [expr {[llength $lines] - 1}] points, not one"
    }
    lassign $lines header values
    if {![string is list $header] || [string tolower [join $header " "]] ne $expected} {
        error "$path: header is '[string trim $header]', not '$expected'"
    }
    if {![string is list $values] || [llength $values] != [llength $expected]} {
        error "$path: the point has not [llength $expected] columns"
    }
    foreach value $values {
        if {![regexp $number_pattern $value] || [string is double -strict $value] == 0
                || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            error "$path: '$value' is not a finite number"
        }
    }
    set found [lindex $values 0]
    if {abs($found - $frequency) > $frequency_tolerance * abs($frequency)} {
        error "$path: the point is at [format %.6g $found] Hz, not [format %.6g $frequency] Hz"
    }

    set impedances [dict create]
    foreach vector $vectors {real imaginary} [lrange $values 1 end] {
        dict set impedances $vector [list [expr {double($real)}] [expr {double($imaginary)}]]
    }
    return $impedances
}

# ----------------------------------------------------------------------------
# Every port of one run
# ----------------------------------------------------------------------------
# frequencies holds f_rf, f_lo and f_if in Hz.  Returns a dict keyed by port
# (rf, lo, if), each a dict with block and model as {real imaginary}.
proc ::ports::read_run {folder frequencies} {
    variable ports
    set found [dict create]
    dict for {port entry} $ports {
        lassign $entry file parameter block model
        if {![dict exists $frequencies $parameter]} {
            error "no $parameter given for the $port port"
        }
        set point [read_point [file join $folder $file] [dict get $frequencies $parameter] [list $block $model]]
        dict set found $port block [dict get $point $block]
        dict set found $port model [dict get $point $model]
    }
    return $found
}

# The model's error against the block in the real and in the imaginary part,
# each in percent of the block's magnitude.
proc ::ports::errors_pct {block model} {
    lassign $block block_real block_imaginary
    lassign $model model_real model_imaginary
    set magnitude [expr {hypot($block_real, $block_imaginary)}]
    if {!($magnitude > 0.0)} {
        error "the block's impedance is zero"
    }
    return [list [expr {100.0 * ($model_real - $block_real) / $magnitude}] \
                 [expr {100.0 * ($model_imaginary - $block_imaginary) / $magnitude}]]
}
