# ============================================================================
# noise.tcl    DSB noise figure of one noise run
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here noise_lib.tcl]
source [file join [file dirname $here] finebias params.tcl]
source [file join [file dirname $here] finebias noise.tcl]

proc fail {message} {
    puts -nonewline stderr "noise.tcl: $message\n"
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
if {[catch {::noise::settings} settings]} {
    fail $settings
}
dict with settings {}
if {[catch {
    set record [::noise::read_record [file join $folder noise_record.dat] {v(ifp) v(ifn) v(rf_source)}]
    ::noise::figure $record [::finebias::noise::plan] $f_lo $f_rf
} figures]} {
    fail $figures
}
puts [format "nf_dsb_db    = %.6f" [dict get $figures nf_dsb_db]]
puts [format "nf_spread_db = %.6f" [dict get $figures nf_spread_db]]
puts [format "output density %.4g V^2/Hz differential, source part %.1f %%, gain %.3f dB (RF) and %.3f dB (image) from the source EMF, %d bins of %d segments" \
    [dict get $figures output_density] [expr {100.0 * [dict get $figures source_share]}] \
    [dict get $figures gain_rf_db] [dict get $figures gain_image_db] [dict get $figures bins] [dict get $figures segments]]
