# ============================================================================
# prediction.tcl    pumped Volterra prediction beside a twotone run
# ============================================================================

namespace eval ::prediction {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parameters {lo_dbm rf_dbm f_lo f_rf f_step iref c_if}
}

foreach part {design limits fit emit complex table volterra reduce extract probe} {
    source [file join $::prediction::root finebias $part.tcl]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Corner name, process, supply and test conditions of this run, from the
# sign-off's environment, in the form that ::finebias::limits::corner gives.
proc ::prediction::conditions {} {
    variable parameters
    set found [dict create params [dict create]]
    foreach {key name} {corner SIGNOFF_CORNER process SIGNOFF_PROCESS vdd SIGNOFF_VDD temp SIGNOFF_TEMP} {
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


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

# Pumped-mode gain and IM3 at the measured RF pin tones of the lower level,
# against the transient's own figures there.  The coefficient table is the
# one of the run's process and temperature, whatever the corner's name, and
# the passives are those that the run's own kit elements gave.  Returns a
# dict with gain_error_db and im3_error_db, and the prediction, the passives
# and the capacitance matrix beside them.
proc ::prediction::run {folder lower} {
    variable root
    set conditions [conditions]
    set corner [::finebias::limits::table_corner [dict get $conditions process] [dict get $conditions temp]]
    set sizes [::finebias::design::sizes [file join $root design mixer.tcl]]
    set table_path [::finebias::table::path $root [dict get $sizes pair_length] $corner]
    lassign [::finebias::probe::design_circuit $root $corner $conditions $table_path] table circuit
    set found [::finebias::probe::read_folder $folder [file join $folder cells.spice] [dict get $conditions params f_rf]]
    set circuit [::finebias::probe::fitted $table $circuit $found]

    set pin [list [dict get $lower rf] [dict get $lower rf_second]]
    set predicted [::finebias::volterra::pumped $table $circuit $pin]
    set measured_gain [expr {20.0 * log10([dict get $lower if] / [dict get $lower rf])}]
    set measured_im3 [::fft::im3_db $lower]
    set predicted_im3 [expr {[dict get $predicted im3_dbm] - 10.0}]
    return [dict create \
        gain_error_db [expr {[dict get $predicted gain_db] - $measured_gain}] \
        im3_error_db  [expr {$predicted_im3 - $measured_im3}] \
        predicted     $predicted \
        table_corner  $corner \
        passives      [dict get $found passives] \
        gate_ohms     [dict get $circuit gate_ohms] \
        device_gate_ohms [dict get $circuit device_gate_ohms] \
        wiring        [dict get $circuit probed_wiring]]
}
