# ============================================================================
# predict.tcl    gain, IM3 and IIP3 of the committed design
# ============================================================================

namespace eval ::finebias::predict {}

# Both modes at the lower RF level of the corner's conditions, as text:
# the pumped figures first as name = value, then the thesis mode's figures
# and its table of each coefficient's share.
proc ::finebias::predict::run {corner table_path design_path ranges_path wells_path} {
    set conditions [::finebias::limits::corner $corner]
    set table [::finebias::table::read $table_path]
    set sizes [::finebias::design::sizes $design_path]
    set ranges [::finebias::design::ranges $ranges_path]
    set wells [::finebias::volterra::wells $wells_path]
    set circuit [::finebias::volterra::circuit $sizes $ranges $table $conditions $wells]

    set start [clock milliseconds]
    set pumped [::finebias::volterra::pumped $table $circuit]
    set middle [clock milliseconds]
    set thesis [::finebias::volterra::thesis $table $circuit]
    set end [clock milliseconds]

    set lines {}
    lappend lines [format "predict %s: vgs %.4f V, vds %.4f V without the LO and %.4f V with it, bulk LO %.3f V (pumped mode, %.2f s)" \
        $corner [dict get $pumped vgs] [dict get $pumped vds_static] [dict get $pumped vds] \
        [dict get $pumped bulk_lo_volts] [expr {($middle - $start) / 1000.0}]]
    foreach name {gain_db im3_dbm iip3_dbm} {
        lappend lines [format "%-9s = %.3f" $name [dict get $pumped $name]]
    }
    lappend lines "" [format "thesis mode: gain_db %.3f, im3_dbm %.3f, iip3_dbm %.3f, vds %.4f V with the LO (%.2f s)" \
        [dict get $thesis gain_db] [dict get $thesis im3_dbm] [dict get $thesis iip3_dbm] [dict get $thesis vds] \
        [expr {($end - $middle) / 1000.0}]]
    lappend lines "" "Share of each coefficient in the IF at f_rf - f_lo and in the IM3 product at 2 f_rf1 - f_rf2 - f_lo," \
        "as its own output amplitude and the percentage of the total in phase with it (thesis mode)." ""
    lappend lines [format "%-16s %12s %9s %12s %9s" coefficient "gain, dB" "share, %" "IM3, dBV" "share, %"]
    dict for {name shares} [dict get $thesis contributions] {
        set cells [list $name]
        foreach figure {gain im3} {
            if {![dict exists $shares $figure]} {
                lappend cells - -
                continue
            }
            lassign [dict get $shares $figure] volts share
            if {$volts <= 0} {
                lappend cells - -
                continue
            }
            set level [expr {20.0 * log10($volts)}]
            if {$figure eq "gain"} {
                set level [expr {$level - 20.0 * log10([dict get $thesis pin_volts])}]
            }
            lappend cells [format %.2f $level] [format %.2f $share]
        }
        lappend lines [format "%-16s %12s %9s %12s %9s" {*}$cells]
    }
    return [join $lines \n]
}
