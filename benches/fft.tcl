# ============================================================================
# fft.tcl    two-tone figures of one twotone run
# ============================================================================

source [file join [file dirname [file normalize [info script]]] fft_lib.tcl]

proc fail {message} {
    puts stderr "fft.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Run folder and tone plan
# ----------------------------------------------------------------------------
set settings [dict create]
foreach {key name} {folder SIGNOFF_DIR f_lo SIGNOFF_F_LO f_rf SIGNOFF_F_RF f_step SIGNOFF_F_STEP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    dict set settings $key $::env($name)
}
foreach key {f_lo f_rf f_step} {
    set value [dict get $settings $key]
    if {![::fft::finite $value] || $value <= 0} {
        fail "$key is '$value', not a frequency in Hz"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
dict with settings {}
set paths [list [file join $folder window1.dat] [file join $folder window2.dat]]
if {[catch {::fft::run $paths $f_lo $f_rf $f_step} figures]} {
    fail $figures
}
foreach name {gain_db iip3_dbm if_slope im3_slope} {
    puts [format "%-9s = %.6f" $name [dict get $figures $name]]
}
