#!/usr/bin/env tclsh
# ============================================================================
# window_steps.tcl    coefficient error against the fitting window's steps
# ============================================================================

namespace eval ::window_steps {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable folder    build/studies/window_steps
    variable dominance 3.0
    variable rounding  1e-9
}

foreach name {design limits fit emit extract} {
    source [file join $::window_steps::root finebias $name.tcl]
}
source [file join $::window_steps::root tests cases exponential_nfet.tcl]

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# A coefficient table as {columns rows}: a comment line, a line of column
# names, then rows of numbers, all separated by tabs.
proc ::window_steps::read_table {path} {
    if {![file readable $path]} {
        error "$path: no such table"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds no rows"
    }

    set columns [split [lindex $lines 1] \t]
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number has [llength $fields] fields, not [llength $columns]"
        }
        foreach field $fields column $columns {
            if {![string is double -strict $field] || [catch {expr {abs($field) < Inf}} finite] || !$finite} {
                error "$path line $number: $column is '$field', not a finite number"
            }
        }
        lappend rows $fields
    }
    return [list $columns $rows]
}

proc ::window_steps::value {table row column} {
    lassign $table columns rows
    set index [lsearch -exact $columns $column]
    if {$index < 0} {
        error "the table has no column $column"
    }
    return [lindex $rows $row $index]
}

proc ::window_steps::point {table row} {
    lmap column {vgs vbs vds} {value $table $row $column}
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Largest relative change from the reference to the measured table over the
# named columns, as {change column row}.  Rows listed in skip are left out.
# Both tables must hold the same points in the same order.
proc ::window_steps::worst_change {reference measured columns {skip {}}} {
    variable rounding
    set count [llength [lindex $reference 1]]
    if {[llength [lindex $measured 1]] != $count} {
        error "the tables hold [llength [lindex $measured 1]] and $count rows"
    }
    for {set row 0} {$row < $count} {incr row} {
        foreach found [point $measured $row] wanted [point $reference $row] {
            if {abs($found - $wanted) > $rounding} {
                error "row [expr {$row + 1}] lies at [point $measured $row] in one table and [point $reference $row] in the other"
            }
        }
    }

    set worst {}
    foreach column $columns {
        for {set row 0} {$row < $count} {incr row} {
            if {$row in $skip} { continue }
            set wanted [value $reference $row $column]
            if {$wanted == 0} {
                error "$column is 0 at [point $reference $row], so it has no relative change"
            }
            set change [expr {abs([value $measured $row $column] - $wanted) / abs($wanted)}]
            if {$worst eq "" || $change > [lindex $worst 0]} {
                set worst [list $change $column $row]
            }
        }
    }
    if {$worst eq ""} {
        error "no rows are left to compare"
    }
    return $worst
}

# The row of the largest change and that change over the largest at every
# other row.
proc ::window_steps::change_ratio {reference measured columns} {
    lassign [worst_change $reference $measured $columns] change column row
    set elsewhere [lindex [worst_change $reference $measured $columns [list $row]] 0]
    if {$elsewhere == 0} {
        return [list $row [expr {$change > 0 ? Inf : 1.0}]]
    }
    return [list $row [expr {$change / $elsewhere}]]
}

# A row dominates when its change is over dominance times the largest at
# every other row.  Returns the row, or -1.
proc ::window_steps::dominant_row {reference measured columns {ratio ""}} {
    variable dominance
    if {$ratio eq ""} { set ratio $dominance }
    lassign [change_ratio $reference $measured $columns] row found
    return [expr {$found > $ratio ? $row : -1}]
}

# The row whose largest change over the columns is the least, as
# {change row}.
proc ::window_steps::least_row {reference measured columns} {
    set count [llength [lindex $reference 1]]
    set least {}
    for {set row 0} {$row < $count} {incr row} {
        set others {}
        for {set other 0} {$other < $count} {incr other} {
            if {$other != $row} { lappend others $other }
        }
        set change [lindex [worst_change $reference $measured $columns $others] 0]
        if {$least eq "" || $change < [lindex $least 0]} {
            set least [list $change $row]
        }
    }
    if {$least eq ""} {
        error "no rows are left to compare"
    }
    return $least
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc ::window_steps::percent {change} {
    set value [expr {100.0 * $change}]
    if {$value >= 100} {
        return "[format %.0f $value] %"
    }
    return "[format %.3g $value] %"
}

proc ::window_steps::millivolts {steps} {
    join [lmap step $steps {format %g [expr {1000.0 * $step}]}] ", "
}

proc ::window_steps::volts {values} {
    lmap value $values {format %.2f $value}
}

proc ::window_steps::grid {range} {
    lassign [volts $range] first last step
    return "$first to $last in $step"
}

# Lines of words, each column padded to its widest word.
proc ::window_steps::aligned {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach word $row {
            if {$index >= [llength $widths]} { lappend widths 0 }
            lset widths $index [expr {max([lindex $widths $index], [string length $word])}]
            incr index
        }
    }
    set lines {}
    foreach row $rows {
        set cells {}
        foreach word $row width $widths {
            lappend cells [format %-*s $width $word]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return $lines
}

# One line a coefficient: the largest change, its point and the current there.
proc ::window_steps::change_rows {reference measured columns {skip {}}} {
    set rows [list {coefficient {largest change} {vgs (V)} {vbs (V)} {vds (V)} {id (A)}}]
    foreach column $columns {
        lassign [worst_change $reference $measured [list $column] $skip] change - row
        lappend rows [list $column [percent $change] {*}[volts [point $reference $row]] \
            [format %.3g [value $reference $row id]]]
    }
    return [aligned $rows]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The design's ranges with some settings replaced, written beside the tables.
proc ::window_steps::ranges_with {name settings} {
    variable root
    variable folder
    set channel [open [file join $root design ranges.tcl] r]
    set text [read $channel]
    close $channel
    dict for {key value} $settings {
        if {![regsub -line "^set $key\\s+.*$" $text [list set $key $value] text]} {
            error "no setting $key in design/ranges.tcl"
        }
    }
    set path [file join $folder $name.ranges.tcl]
    ::finebias::extract::write_file $path $text
    return $path
}

# The exponential device through the extractor's deck, ngspice run and fit,
# and its closed form at the same points.  Returns both table paths.
proc ::window_steps::exponential {name ranges} {
    variable root
    variable folder
    set model tests/cases/exponential_nfet.spice
    set settings [::finebias::extract::settings tt [ranges_with exponential_$name $ranges]]
    dict set settings models [list ".include [file join $root $model]"]
    dict set settings instance "X1 d g 0 b exponential_nfet"
    dict set settings probe ""
    dict set settings model_file $model
    dict set settings section none
    lassign [::finebias::extract::simulate $settings [file join $folder exponential_$name.run]] samples
    set table [::finebias::extract::fit $settings $samples {}]

    set closed {}
    foreach row $table {
        lassign $row vgs vbs vds
        set values [list $vgs $vbs $vds]
        foreach term [list {0 0 0} {*}[::finebias::fit::terms]] {
            lappend values [closed_form $term $vgs $vbs $vds]
        }
        lappend closed $values
    }

    set measured_path [file join $folder exponential_$name.tsv]
    set closed_path [file join $folder closed_$name.tsv]
    set text [::finebias::extract::text $settings $table]
    ::finebias::extract::write_file $measured_path \
        [string map {"by bin/finebias extract" "by studies/window_steps.tcl"} $text]
    set lines [split [::finebias::extract::text $settings $closed] \n]
    lset lines 0 "# generated by studies/window_steps.tcl: closed form of $model"
    ::finebias::extract::write_file $closed_path [join $lines \n]
    return [list $measured_path $closed_path]
}

proc ::window_steps::study {} {
    variable root
    variable folder
    variable dominance
    set start [clock milliseconds]
    cd $root
    file mkdir $folder
    set design_steps [dict get [::finebias::design::ranges] window_steps]
    set report [list "# generated by studies/window_steps.tcl" ""]

    # Exponential device against its closed form
    # A vgs step of 50 mV is no whole multiple of 20 mV, so the 20 mV case
    # keeps vgs = 0.50 and 0.60 V only.
    set shared {vbs_range {-0.20 0.20 0.10} vds_range {0.10 0.30 0.20}}
    set cases [list \
        20mV   {0.02 0.02 0.02} {0.50 0.60 0.10} \
        10mV   {0.01 0.01 0.01} {0.50 0.60 0.05} \
        design $design_steps    {0.50 0.60 0.05}]
    set coefficients [lmap term [::finebias::fit::terms] {::finebias::fit::name $term}]
    set rows [list {{steps (mV)} {vgs (V)} points {worst error} coefficient {at vgs, vbs, vds (V)} {least point}}]
    foreach {name steps range} $cases {
        set ranges [dict merge $shared [dict create vgs_range $range window_steps $steps]]
        lassign [exponential $name $ranges] measured_path closed_path
        set measured [read_table $measured_path]
        set closed [read_table $closed_path]
        set count [llength [lindex $measured 1]]
        lassign [worst_change $closed $measured $coefficients] change column row
        set least [lindex [least_row $closed $measured $coefficients] 0]
        lappend rows [list [millivolts $steps] [grid $range] $count [percent $change] $column \
            [join [volts [point $closed $row]] ", "] [percent $least]]
        puts "exponential $name: $count points, wrote $measured_path"
    }
    lappend report "1. Exponential device of tests/cases/exponential_nfet.spice against its closed form" "" \
        "The worst error is the largest relative error over the 34 coefficients and every point. The least" \
        "point is the point whose largest error is the smallest. Every case sweeps vbs from -0.20 to 0.20 V" \
        "in 0.10 V and vds from 0.10 to 0.30 V in 0.20 V." ""
    lappend report {*}[aligned $rows] ""

    # Kit finger at tt_cold, design steps against halved steps
    set ranges {vgs_range {0.40 0.80 0.20} vbs_range {-0.40 0.40 0.40} vds_range {0.10 1.00 0.90}}
    set halved [lmap step $design_steps {::finebias::extract::number [expr {$step / 2.0}]}]
    set tables {}
    foreach {name steps} [list design $design_steps halved $halved] {
        set out [file join $folder kit_$name.tsv]
        ::finebias::extract::run tt_cold $out [ranges_with kit_$name [dict merge $ranges [dict create window_steps $steps]]]
        lappend tables [read_table $out]
    }
    lassign $tables reference measured
    set columns {K1_gm K1_gmb K1_gds K2_gm K3_gm K4_gm K4_3gm_gmb}
    lappend report "2. Kit finger at tt_cold with halved window steps" "" \
        "The sky130_fd_pr__nfet_01v8 finger is built as finebias extract builds it. Its coefficients with" \
        "window steps of [millivolts $halved] mV are compared with those of the design's steps of\
            [millivolts $design_steps] mV," \
        "on vgs [grid [dict get $ranges vgs_range]] V, vbs [grid [dict get $ranges vbs_range]] V and\
            vds [grid [dict get $ranges vds_range]] V ([llength [lindex $reference 1]] points)." \
        "The id column is the drain current at that point." ""
    lappend report {*}[change_rows $reference $measured $columns] ""

    lassign [change_ratio $reference $measured $columns] row ratio
    lassign [volts [point $reference $row]] vgs vbs vds
    set words "The largest change, at vgs = $vgs V, vbs = $vbs V and vds = $vds V, is [format %.2f $ratio] times the largest"
    if {[dominant_row $reference $measured $columns] < 0} {
        lappend report $words "at any other point, so no point dominates (the limit is [format %g $dominance] times)."
    } else {
        lappend report $words "at any other point, over the limit of [format %g $dominance] times. Without that point:" ""
        lappend report {*}[change_rows $reference $measured $columns [list $row]]
    }

    ::finebias::extract::write_file [file join $folder report.txt] [join $report \n]\n
    puts ""
    puts [join $report \n]
    puts ""
    puts [format "window_steps: %.0f s, wrote %s" [expr {([clock milliseconds] - $start) / 1000.0}] \
        [file join $folder report.txt]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    try {
        ::window_steps::study
    } on error {message} {
        puts -nonewline stderr "window_steps: [lindex [split $message \n] 0]\n"
        exit 1
    }
}
