# ============================================================================
# noise_check.tcl    transient noise records against .noise
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here noise_lib.tcl]
source [file join [file dirname $here] finebias params.tcl]
source [file join [file dirname $here] finebias noise.tcl]

proc fail {message} {
    puts -nonewline stderr "noise_check.tcl: $message\n"
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
if {[catch {::noise::settings} settings]} {
    fail $settings
}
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
