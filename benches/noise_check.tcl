# ============================================================================
# noise_check.tcl    transient noise records against .noise
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here noise_lib.tcl]
source [file join [file dirname $here] finebias noise.tcl]

proc fail {message} {
    puts stderr "noise_check.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Run folder and frequencies
# ----------------------------------------------------------------------------
set settings [dict create]
foreach {key name} {folder SIGNOFF_DIR f_lo SIGNOFF_F_LO f_rf SIGNOFF_F_RF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    dict set settings $key $::env($name)
}
foreach key {f_lo f_rf} {
    if {![::noise::finite [dict get $settings $key]] || !([dict get $settings $key] > 0)} {
        fail "$key is '[dict get $settings $key]', not a frequency in Hz"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
dict with settings {}
if {[catch {::noise::check $folder [::finebias::noise::plan] $f_lo $f_rf} figures]} {
    fail $figures
}
foreach name {lo_off_db lo_on_db spread_db} {
    puts [format "%-9s = %.6f" $name [dict get $figures $name]]
}
puts [format "LO off: %.4g V^2/Hz differential from the record, %.4g V^2/Hz from .noise; LO on: %.4g V^2/Hz at IFP from the record, %.4g V^2/Hz from .noise over %d frozen phases" \
    [dict get $figures record_off] [dict get $figures noise_off] [dict get $figures record_on] \
    [dict get $figures noise_on] [dict get $figures phases]]
