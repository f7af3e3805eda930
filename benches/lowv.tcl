# ============================================================================
# lowv.tcl    low-supply figures of one lowv run
# ============================================================================

source [file join [file dirname [file normalize [info script]]] lowv_lib.tcl]

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    puts -nonewline stderr "lowv.tcl: SIGNOFF_DIR is not set\n"
    exit 1
}
set folder $::env(SIGNOFF_DIR)

if {[catch {
    set levels [::lowv::read_columns [file join $folder levels.dat] $::lowv::level_names]
    set cycle [::lowv::read_columns [file join $folder cycle.dat] $::lowv::cycle_names]
    set figures [::lowv::figures $levels $cycle]
    set found [::lowv::mechanisms $figures]
} message]} {
    puts -nonewline stderr "lowv.tcl: $message\n"
    exit 1
}

foreach name {v_iref mirror_ua mirror_1v0_ua mirror_fraction replica_vgs replica_vgs_1v0 vgs vgs_1v0 drain_dc drain_min} {
    puts [format "%-16s = %.6g" $name [dict get $figures $name]]
}
puts [format "%-16s = %d" limit_reference [expr {"reference" in $found}]]
puts [format "%-16s = %d" limit_mirror [expr {"mirror" in $found}]]
puts [format "%-16s = %d" limit_drain [expr {"drain" in $found}]]
puts "gain limited by [::lowv::gain_limit $found]"
