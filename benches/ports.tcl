# ============================================================================
# ports.tcl    port impedance figures of one ports run
# ============================================================================

source [file join [file dirname [file normalize [info script]]] ports_lib.tcl]

proc fail {message} {
    puts -nonewline stderr "ports.tcl: $message\n"
    exit 1
}

# ----------------------------------------------------------------------------
# Run folder and frequencies
# ----------------------------------------------------------------------------
foreach name {SIGNOFF_DIR SIGNOFF_F_LO SIGNOFF_F_RF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set f_lo $::env(SIGNOFF_F_LO)
set f_rf $::env(SIGNOFF_F_RF)
foreach value [list $f_lo $f_rf] {
    if {![string is double -strict $value] || !($value > 0.0)} {
        fail "'$value' is not a frequency in Hz"
    }
}
set frequencies [dict create f_rf $f_rf f_lo $f_lo f_if [expr {$f_rf - $f_lo}]]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
if {[catch {::ports::read_run $::env(SIGNOFF_DIR) $frequencies} found]} {
    fail $found
}
dict for {port entry} $found {
    lassign [dict get $entry block] real imaginary
    puts [format "%-19s = %.6g" ${port}_re_ohm $real]
    puts [format "%-19s = %.6g" ${port}_im_ohm $imaginary]
    lassign [dict get $entry model] real imaginary
    puts [format "%-19s = %.6g" model_${port}_re_ohm $real]
    puts [format "%-19s = %.6g" model_${port}_im_ohm $imaginary]
    lassign [::ports::errors_pct [dict get $entry block] [dict get $entry model]] real_error imaginary_error
    puts [format "%-19s = %.4f" model_${port}_re_pct $real_error]
    puts [format "%-19s = %.4f" model_${port}_im_pct $imaginary_error]
}
