# ============================================================================
# sizing_report.test    finebias predict against doc/sizing.md
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach name {design limits fit emit extract complex table volterra mismatch size} {
    source [file join $::project finebias $name.tcl]
}

set folder [scratch sizing_report]
set finebias [file join $::project bin finebias]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The chosen point's table of section 4 as corner -> {vgs gain iip3}.
proc report_figures {path} {
    set text [read_text $path]
    set at [string first "The chosen point" $text]
    if {$at < 0} {
        error "$path has no table of the chosen point"
    }
    set found [dict create]
    foreach line [lrange [split [string range $text $at end] \n] 4 end] {
        if {![string match |* $line]} { break }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        dict set found [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 3] [lindex $cells 4]]
    }
    if {![dict size $found]} {
        error "$path: the table of the chosen point has no rows"
    }
    return $found
}

# The sizer's well estimate of the committed pair, as the engine saw it.
proc estimated_wells {} {
    set sizes [::finebias::design::sizes]
    set wells [::finebias::size::wells [::finebias::design::ranges] \
        [dict create pair_fingers [dict get $sizes pair_fingers] pair_length [dict get $sizes pair_length]]]
    set path [file join $::folder wells.spice]
    set channel [open $path w]
    puts $channel [format ".param lop_well_area=%.6f lop_well_perim=%.6f lon_well_area=%.6f lon_well_perim=%.6f" \
        [dict get $wells area] [dict get $wells perimeter] [dict get $wells area] [dict get $wells perimeter]]
    close $channel
    return $path
}

set report {}
catch {set report [report_figures [file join $::project doc sizing.md]]} report_error
set wells [estimated_wells]

# The typical corner and the two corners that bound gain and IIP3.
set number 0
foreach corner {tt ss_hot ff_cold} {
    test sizing-report-[incr number] "finebias predict at $corner repeats the report's VGS, gain and IIP3" -body {
        if {$report eq {}} {
            error $report_error
        }
        lassign [run_program tclsh $finebias predict $corner --wells $wells] status output
        if {$status} {
            error $output
        }
        regexp -line {vgs (\S+) V} $output -> vgs
        regexp -line {^gain_db\s*=\s*(\S+)} $output -> gain
        regexp -line {^iip3_dbm\s*=\s*(\S+)} $output -> iip3
        lassign [dict get $report $corner] report_vgs report_gain report_iip3
        puts [format "sizing-report: %s gain %.3f against %s dB, IIP3 %.3f against %s dBm" $corner $gain $report_gain $iip3 $report_iip3]
        list [expr {abs($vgs - $report_vgs) < 2e-4}] [expr {abs($gain - $report_gain) < 0.002}] \
            [expr {abs($iip3 - $report_iip3) < 0.002}]
    } -result {1 1 1}
}

test sizing-report-4 {a report without the chosen point's table fails} -body {
    set path [file join $folder empty.md]
    set channel [open $path w]
    puts $channel "# finebias sizing report"
    close $channel
    list [catch {report_figures $path} message] $message
} -match glob -result {1 {*has no table of the chosen point}}

cleanupTests
