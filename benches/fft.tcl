# ============================================================================
# fft.tcl    two-tone figures of one twotone run
# ============================================================================

source [file join [file dirname [file normalize [info script]]] fft_lib.tcl]
source [file join [file dirname [file normalize [info script]]] prediction.tcl]

proc fail {message} {
    puts -nonewline stderr "fft.tcl: $message\n"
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

# ----------------------------------------------------------------------------
# Behavioural model beside the block
# ----------------------------------------------------------------------------
# The model's windows come from the same run, so its errors against the
# block need no second transient.  Figures that cannot be made print the
# reason, and the model's rows fail as unmeasured.
set model_paths [list [file join $folder model_window1.dat] [file join $folder model_window2.dat]]
set model {}
if {[catch {
    set model [::fft::run $model_paths $f_lo $f_rf $f_step _v]
    lassign [::fft::column_means [file join $folder supply_window2.dat] {vsupply#branch vsupply_v#branch}] block_amps model_amps
    if {!($block_amps < 0.0) || !($model_amps < 0.0)} {
        error "a supply delivers no current ([format %.3g $block_amps] A and [format %.3g $model_amps] A)"
    }
    dict set model current_pct [expr {100.0 * ($model_amps / $block_amps - 1.0)}]
} message]} {
    puts "model figures not made: [lindex [split $message \n] 0]"
    set model {}
} else {
    puts [format "%-21s = %.6f" model_gain_db [dict get $model gain_db]]
    puts [format "%-21s = %.6f" model_iip3_dbm [dict get $model iip3_dbm]]
    puts [format "%-21s = %.6f" model_if_slope [dict get $model if_slope]]
    puts [format "%-21s = %.6f" model_gain_run_db [expr {[dict get $model gain_db] - [dict get $figures gain_db]}]]
    puts [format "%-21s = %.6f" model_iip3_run_db [expr {[dict get $model iip3_dbm] - [dict get $figures iip3_dbm]}]]
    puts [format "%-21s = %.6f" model_current_run_pct [dict get $model current_pct]]
}

# ----------------------------------------------------------------------------
# Volterra prediction
# ----------------------------------------------------------------------------
# A prediction that cannot be made prints its reason and no error figures,
# so the prediction rows fail as unmeasured while the figures above stand.
# At a 0.6 V supply the drain leaves the coefficient table's vds range.
if {[catch {::prediction::run $folder [dict get $figures lower]} prediction]} {
    puts "prediction not made: [lindex [split $prediction \n] 0]"
    exit 0
}
foreach name {gain_error_db im3_error_db} {
    puts [format "%-13s = %.6f" $name [dict get $prediction $name]]
}
set predicted [dict get $prediction predicted]
if {$model ne {}} {
    puts [format "%-21s = %.6f" model_gain_engine_db [expr {[dict get $model gain_db] - [dict get $predicted gain_db]}]]
    puts [format "%-21s = %.6f" model_iip3_engine_db [expr {[dict get $model iip3_dbm] - [dict get $predicted iip3_dbm]}]]
}
puts [format "predicted: gain %.3f dB, IM3 %.3f dBm, IIP3 %.3f dBm, vgs %.4f V, vds %.4f V" \
    [dict get $predicted gain_db] [dict get $predicted im3_dbm] [dict get $predicted iip3_dbm] \
    [dict get $predicted vgs] [dict get $predicted vds]]
set passives [dict get $prediction passives]
puts [format "table of corner %s; passives from the run's kit elements: RL %.1f ohm, RG %.0f ohm, RW %.1f ohm, CIN %.4f pF" \
    [dict get $prediction table_corner] [dict get $passives rl] [dict get $passives rg] [dict get $passives rw] \
    [expr {1e12 * [dict get $passives cin]}]]
puts [format "gate series resistance from the probes: %.2f ohm" [dict get $prediction gate_ohms]]
puts [format "gate rail between the pair, half of it to each gate: %.2f ohm" [dict get $prediction device_gate_ohms]]
puts "residual capacitance, fF (rows and columns gate, drain, bulk): [lmap row [dict get $prediction wiring] {lmap value $row {format %.2f [expr {1e15 * $value}]}}]"

