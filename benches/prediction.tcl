# ============================================================================
# prediction.tcl    pumped Volterra prediction beside a twotone run
# ============================================================================

namespace eval ::prediction {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parameters {lo_dbm rf_dbm f_lo f_rf f_step iref c_if}
    variable probes     {gate drain bulk}
}

foreach part {design limits fit emit complex table volterra} {
    source [file join $::prediction::root finebias $part.tcl]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Corner name, supply and test conditions of this run, from the sign-off's
# environment, in the form that ::finebias::limits::corner gives.
proc ::prediction::conditions {} {
    variable parameters
    set found [dict create params [dict create]]
    foreach {key name} {corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        dict set found $key $::env($name)
    }
    foreach key $parameters {
        set name SIGNOFF_[string toupper $key]
        if {![info exists ::env($name)] || ![::fft::finite $::env($name)]} {
            error "$name is not set to a number"
        }
        dict set found params $key $::env($name)
    }
    foreach {key name} {vdd SIGNOFF_VDD temp SIGNOFF_TEMP} {
        if {![::fft::finite [dict get $found $key]]} {
            error "$name is '[dict get $found $key]', not a number"
        }
    }
    return $found
}


# One impedance column written by wrdata: the gate, drain and bulk voltages
# at the probe frequency, which must be the first RF tone.
proc ::prediction::probe_column {path frequency} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such probe file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header {frequency v(xdut.g) v(xdut.g) v(ifp) v(ifp) v(lop) v(lop)}
    if {[llength $lines] != 2 || [string tolower [join [lindex $lines 0] " "]] ne $header} {
        error "$path: not one row under the header '$header'"
    }
    set values [lindex $lines 1]
    if {![string is list $values] || [llength $values] != 7} {
        error "$path: the row has not 7 numbers"
    }
    foreach value $values {
        if {![::fft::finite $value]} {
            error "$path: '$value' is not a finite number"
        }
    }
    if {abs([lindex $values 0] - $frequency) > 1e-6 * $frequency} {
        error "$path: the probe ran at [lindex $values 0] Hz, not at $frequency Hz"
    }
    return [list [lrange $values 1 2] [lrange $values 3 4] [lrange $values 5 6]]
}

# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

# Pumped-mode gain and IM3 at the measured RF pin tones of the lower level,
# against the transient's own figures there.  Returns a dict with
# gain_error_db and im3_error_db, and the prediction and the capacitance
# matrix beside them.
proc ::prediction::run {folder lower} {
    variable root
    variable probes
    set conditions [conditions]
    set corner [dict get $conditions corner]
    set sizes [::finebias::design::sizes [file join $root design mixer.tcl]]
    set table [::finebias::table::read [::finebias::table::path $root [dict get $sizes pair_length] $corner]]
    set ranges [::finebias::design::ranges [file join $root design ranges.tcl]]
    set wells [::finebias::volterra::wells [file join $root build layout wells.spice]]
    set circuit [::finebias::volterra::circuit $sizes $ranges $table $conditions $wells]

    set f_rf [dict get $conditions params f_rf]
    set columns [lmap probe $probes {probe_column [file join $folder probe_$probe.dat] $f_rf}]
    set omega [expr {2 * acos(-1) * $f_rf}]
    set probed [::finebias::volterra::probed $table $circuit $columns $omega]
    set wiring [dict get $probed wiring]
    dict set circuit wiring $wiring
    dict set circuit gate_ohms [dict get $probed gate_ohms]

    set pin [list [dict get $lower rf] [dict get $lower rf_second]]
    set predicted [::finebias::volterra::pumped $table $circuit $pin]
    set measured_gain [expr {20.0 * log10([dict get $lower if] / [dict get $lower rf])}]
    set measured_im3 [::fft::im3_db $lower]
    set predicted_im3 [expr {[dict get $predicted im3_dbm] - 10.0}]
    return [dict create \
        gain_error_db [expr {[dict get $predicted gain_db] - $measured_gain}] \
        im3_error_db  [expr {$predicted_im3 - $measured_im3}] \
        predicted     $predicted \
        gate_ohms     [dict get $probed gate_ohms] \
        wiring        $wiring]
}
