# ============================================================================
# datasheet.test    datasheet generator and its check
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project finebias limits.tcl]
source [file join $::project finebias datasheet.tcl]

set folder [scratch datasheet]
set case [file join $::cases datasheet]
set tool [file join $::project bin finebias]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Two-tone windows
# ----------------------------------------------------------------------------
# Tone amplitudes in V at each level: each RF tone at the pin, the
# differential IF, and the IM3 products at 9 and 12 MHz.  The upper level
# is not exactly 1:1 and 3:1 above the lower one, so an intercept taken
# from the upper points, or from the points swapped, lands elsewhere.
set im3 [expr {10 ** (-78 / 20.0)}]
set levels [dict create \
    lower [dict create rf 0.01 if 0.1    im3_low $im3                im3_high $im3] \
    upper [dict create rf 0.02 if 0.1995 im3_low [expr {7 * $im3}] im3_high [expr {7 * $im3}]]]

# One window as ngspice's wrdata writes it: 2^15 points over 1 us.
proc write_window {path tones} {
    set count 32768
    set step [expr {1e-6 / $count}]
    set start 5e-7
    set pi2 [expr {2 * acos(-1)}]
    set lines [list " time                v(ifp)              v(ifn)              v(rf)              "]
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {$pi2 * $index / double($count)}]
        set rf [expr {[dict get $tones rf] * (cos(1400 * $phase) + cos(1401 * $phase))}]
        set difference [expr {[dict get $tones if] * cos(10 * $phase) \
            + [dict get $tones im3_low] * cos(9 * $phase) + [dict get $tones im3_high] * cos(12 * $phase)}]
        lappend lines [format " %.12e  %.12e  %.12e  %.12e " [expr {$start + $index * $step}] \
            [expr {0.5 + $difference / 2}] [expr {0.5 - $difference / 2}] $rf]
    }
    write_text $path "[join $lines \n]\n"
}

set windows [file join $folder windows]
write_window [file join $windows upper.dat] [dict get $levels upper]
write_window [file join $windows lower.dat] [dict get $levels lower]

# A copy of the case whose twotone run at tt holds the windows, the upper
# level in window1.dat as the testbench writes it unless swapped.
proc case_copy {name {swapped 0}} {
    set copy [file join $::folder $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {run pending mixer.limits.toml wells.spice} {
        file copy [file join $::case $item] $copy
    }
    set config [read_file [file join $::case mixer.toml]]
    regsub {include = "[^"]*"} $config "include = \"[file join $copy mixer.limits.toml]\"" config
    write_text [file join $copy mixer.toml] $config
    set run [file join $copy run spec twotone tt]
    file mkdir $run
    lassign [expr {$swapped ? {lower upper} : {upper lower}}] first second
    file copy [file join $::windows $first.dat] [file join $run window1.dat]
    file copy [file join $::windows $second.dat] [file join $run window2.dat]
    return $copy
}

proc options {copy {out ""}} {
    return [dict create run [file join $copy run] config [file join $copy mixer.toml] \
        pending [file join $copy pending] netlist [file join $::project cells mixer.spice] \
        wells [file join $copy wells.spice] \
        out [expr {$out eq "" ? [file join $copy out] : $out}] commit abc1234 command "tclsh bin/finebias datasheet"]
}

proc program_options {copy out} {
    return [list --run [file join $copy run] --config [file join $copy mixer.toml] \
        --pending [file join $copy pending] --wells [file join $copy wells.spice] --out $out --commit abc1234]
}

# The line of a row in the table of figures or of stretch rows, the only
# tables of nine cells or more.
proc table_line {text row} {
    foreach line [split $text \n] {
        if {[string match "| $row |*" $line] && [llength [split $line |]] >= 11} { return $line }
    }
    return ""
}

proc files_under {path} {
    if {![file exists $path]} { return {} }
    set found {}
    foreach item [glob -nocomplain -directory $path *] {
        if {[file isdirectory $item]} {
            lappend found {*}[files_under $item]
        } else {
            lappend found $item
        }
    }
    return $found
}

set plain [case_copy plain]

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

test datasheet-1 {the generator writes the datasheet and its three plots, naming itself and the run} -body {
    lassign [run_program tclsh $tool datasheet {*}[program_options $plain [file join $plain out]]] status output
    set text [read_file [file join $plain out datasheet.md]]
    list $status [lsort [lmap path [files_under [file join $plain out]] { file tail $path }]] \
        [string match "Generated by `finebias datasheet` with `tclsh bin/finebias datasheet --run *` from the sign-off run in *; edit the generator, not this file." [lindex [split $text \n] 0]] \
        [regexp -line {^Every figure of this datasheet and of its plots comes from `signoff run .*mixer.toml` at commit abc1234 \(signoff 1.6c\)} $text]
} -result {0 {corners.svg datasheet.md intercept_tt.svg mismatch.svg} 1 1}

# The two corners are listed in both orders, in values.csv and in the
# limits, and gain is worst at one corner and iip3 at the other.
test datasheet-2 {minimum, maximum and worst corner do not depend on the order of the corners} -body {
    set reversed [case_copy reversed]
    set path [file join $reversed run spec values.csv]
    set lines [split [string trim [read_file $path]] \n]
    write_text $path "[join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n"
    set limits [read_file [file join $reversed mixer.limits.toml]]
    set blocks [regexp -all -inline {\[\[corner\]\]\nname    = "[^"]+"\n[^\[]*} $limits]
    set limits [string map [list [lindex $blocks 0] \x01 [lindex $blocks 1] \x02] $limits]
    set limits [string map [list \x01 [lindex $blocks 1] \x02 [lindex $blocks 0]] $limits]
    write_text [file join $reversed mixer.limits.toml] $limits

    set results {}
    foreach copy [list $plain $reversed] {
        set model [::finebias::datasheet::collect [options $copy]]
        set summaries {}
        foreach row [dict get $model rows] {
            if {![dict get $row measured]} { continue }
            set summary [dict get $row summary]
            lappend summaries [dict get $row name] [list [dict get $summary least] [dict get $summary greatest] \
                [dict get $summary worst corner] [dict get $summary worst conditions]]
        }
        set text [::finebias::datasheet::markdown $model]
        lappend results [list [lindex [dict keys [dict get $model corners]] 0] $summaries \
            [lmap row {gain iip3 current if_slope mirror offset rings_missing gain_0v6} { table_line $text $row }]]
    }
    lassign $results first second
    list [lindex $first 0] [lindex $second 0] [expr {[lrange $first 1 end] eq [lrange $second 1 end]}] \
        [dict get [lindex $first 1] gain] [dict get [lindex $first 1] iip3]
} -result {tt ss_hot 1 {12.0 20.0 ss_hot {}} {-1.0 2.5 tt {}}}

test datasheet-3 {a row one digit inside its limit is met with a positive margin, one past it missed with a negative one} -body {
    set text [read_file [file join $plain out datasheet.md]]
    list [table_line $text current] [table_line $text if_slope]
} -result [list \
    "| current | mA | 0.500 | 0.799 | 0.799 | <= 0.8 | +0.001 | tt | met |" \
    "| if_slope | dB/dB | 0.995 | 0.995 | 1.101 | 0.9 to 1.1 | -0.001 | ss_hot | missed |"]

test datasheet-3b {rows measured once and statistics over samples fill their columns as described} -body {
    set text [read_file [file join $plain out datasheet.md]]
    list [table_line $text rings_missing] [table_line $text mirror] [table_line $text offset] \
        [table_line $text noise_figure] [table_line $text gain_0v6]
} -result [list \
    "| rings_missing |  |  | 0 |  | <= 0 | +0 | layout | met |" \
    "| mirror | % | 0.20 | 0.20 | 0.50 | sigma <= 1 | +0.50 | tt, -40 C | met |" \
    "| offset | mV | -20.65 | -12.75 to 14.75 | 24.65 | mean +/- 3 sigma, -30 to 30 | +5.35 | tt, -40 C | met |" \
    "| noise_figure | dB | 2 corners | 12.50 | 12.50 | 14.25 | <= 20 | +5.75 | ss_hot | 0 of 2 | met |" \
    "| gain_0v6 | dB | 2 corners, 0.6 V | 9.50 | 9.50 | 10.50 | >= 10 | -0.50 | tt, 0.6 V | 1 of 2 | missed |"]

test datasheet-3c {a stretch row that the run could not measure is printed with the run's reason} -body {
    set copy [case_copy unmeasured]
    set path [file join $copy run report.json]
    set text [string map {{,
  "spec.noise_figure": 14.25} {}} [read_file $path]]
    regsub {"stretch row noise_figure, met: [^"]*"} $text {"stretch row noise_figure, not measured: there is no [[bench]] named noise yet"} text
    write_text $path $text
    set path [file join $copy run spec values.csv]
    write_text $path [regsub -all -line {^noise_figure,.*\n} [read_file $path] ""]
    lassign [run_program tclsh $tool datasheet {*}[program_options $copy [file join $copy out]]] status output
    if {$status} { error "datasheet failed: $output" }
    set text [read_file [file join $copy out datasheet.md]]
    list [table_line $text noise_figure] [string match "*spread of one record*" $text]
} -result [list "| noise_figure | dB | 2 corners |  |  |  | <= 20 |  |  |  | not measured: there is no \[\[bench\]\] named noise yet |" 0]

# ----------------------------------------------------------------------------
# Intercept plot
# ----------------------------------------------------------------------------

# By hand from the lower level's tones: the input in dBm is 20 log10(V) +
# 10 for a peak voltage into 50 ohm, and the 1:1 and 3:1 lines meet half the
# IF-to-IM3 distance above that input.
proc hand_intercept {tones} {
    set input [expr {20 * log10([dict get $tones rf]) + 10}]
    set if_db [expr {20 * log10([dict get $tones if])}]
    set im3_db [expr {20 * log10(sqrt(([dict get $tones im3_low] ** 2 + [dict get $tones im3_high] ** 2) / 2))}]
    set iip3 [expr {$input + ($if_db - $im3_db) / 2}]
    return [list $iip3 [expr {$iip3 + $if_db - 20 * log10([dict get $tones rf])}]]
}

test datasheet-4 {the intercept of the plot is the hand calculation from the lower level's tones, in either window order} -body {
    lassign [hand_intercept [dict get $levels lower]] iip3 oip3
    lassign [hand_intercept [dict get $levels upper]] wrong_iip3
    set swapped [case_copy swapped 1]
    set results [list [format %.4f $iip3] [format %.4f $oip3] [expr {abs($wrong_iip3 - $iip3) > 0.5}]]
    foreach copy [list $plain $swapped] {
        set model [::finebias::datasheet::collect [options $copy]]
        set intercept [dict get $model intercept]
        set svg [::finebias::datasheet::svg_intercept $model]
        lappend results [expr {abs([dict get $intercept iip3] - $iip3) < 1e-6 && abs([dict get $intercept oip3] - $oip3) < 1e-6}] \
            [dict get $intercept lower] [regexp {<title>intercept: IIP3 -1.00 dBm, OIP3 19.00 dBm</title>} $svg]
    }
    set results
} -result {-1.0000 19.0000 1 1 window2 1 1 window1 1}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

# Run the tool on a broken copy; returns its status, whether it printed one
# line, whether that line names the file, and what it left in the output.
proc broken {name file change} {
    set copy [case_copy $name]
    set path [file join $copy {*}$file]
    apply [list {path} $change] $path
    set out [file join $copy out]
    lassign [run_program tclsh $::tool datasheet {*}[program_options $copy $out]] status output
    return [list $status [llength [split [string trim $output] \n]] [string match "finebias: $path: *" $output] \
        [llength [files_under $out]] $output]
}

test datasheet-5 {a missing report fails naming it and writes nothing} -body {
    lrange [broken missing {run report.json} { file delete $path }] 0 3
} -result {1 1 1 0}

test datasheet-6 {a report of another configuration fails naming it and writes nothing} -body {
    set result [broken other {run report.json} {
        write_text $path [string map {{"name": "mixer"} {"name": "nokit_uart"}} [read_file $path]]
    }]
    list {*}[lrange $result 0 3] [string match "*report of configuration 'nokit_uart', not mixer" [lindex $result 4]]
} -result {1 1 1 0 1}

test datasheet-7 {a row with no figure in the report, or none in values.csv, fails naming the file} -body {
    set report [broken no_figure {run report.json} {
        write_text $path [string map {{"spec.iip3": -1.0,} {}} [read_file $path]]
    }]
    set values [broken no_values {run spec values.csv} {
        write_text $path [regsub -all -line {^iip3,.*\n} [read_file $path] ""]
    }]
    list {*}[lrange $report 0 3] [string match "*: no figure for row iip3" [lindex $report 4]] \
        {*}[lrange $values 0 3] [string match "*: row iip3 has no figure at tt" [lindex $values 4]]
} -result {1 1 1 0 1 1 1 1 0 1}

test datasheet-8 {a figure that does not parse fails naming its file, in values.csv, the report or a sample's run.log} -body {
    set results {}
    foreach {name file change} {
        values_garbled {run spec values.csv} { write_text $path [string map {gain,ss_hot,12.0 gain,ss_hot,12.0x} [read_file $path]] }
        report_garbled {run report.json} { write_text $path [string map {{"spec.gain": 12.0} {"spec.gain": "twelve"}} [read_file $path]] }
        sample_garbled {run spec mismatch tt_temp_27_sample_2 run.log} { write_text $path [string map {-8.000000000e-01 nan} [read_file $path]] }
    } {
        lappend results {*}[lrange [broken $name $file $change] 0 3]
    }
    set results
} -result {1 1 1 0 1 1 1 0 1 1 1 0}

test datasheet-9 {a run folder without its windows fails naming the window and writes nothing} -body {
    set result [broken no_window {run spec twotone tt window2.dat} { file delete $path }]
    list {*}[lrange $result 0 3] [string match "*window2.dat: no such window file" [lindex $result 4]]
} -result {1 1 1 0 1}

test datasheet-10 {a failed run leaves an earlier datasheet as it was} -body {
    set copy [case_copy earlier]
    set out [file join $copy out]
    write_text [file join $out datasheet.md] "earlier\n"
    file delete [file join $copy run spec twotone tt window1.dat]
    lassign [run_program tclsh $tool datasheet {*}[program_options $copy $out]] status output
    list $status [string trim [read_file [file join $out datasheet.md]]] [lmap path [files_under $out] { file tail $path }]
} -result {1 earlier datasheet.md}

# ----------------------------------------------------------------------------
# Check against the committed datasheet
# ----------------------------------------------------------------------------

test datasheet-11 {a figure one unit off in its last digit passes, two units off fails naming it, a missing row fails} -body {
    set text [read_file [file join $plain out datasheet.md]]
    set line [table_line $text gain]
    set one [string map [list $line [string map {"| 20.00 |" "| 20.01 |"} $line]] $text]
    set two [string map [list $line [string map {"| 20.00 |" "| 20.02 |"} $line]] $text]
    set missing [string map [list "$line\n" ""] $text]
    set commit [regsub {at commit abc1234} $text {at commit 0123abc}]
    set twice [::finebias::datasheet::compare_lines $two $text datasheet.md]
    set lost [::finebias::datasheet::compare_lines $missing $text datasheet.md]
    list [::finebias::datasheet::compare_lines $one $text datasheet.md] \
        [::finebias::datasheet::compare_lines $commit $text datasheet.md] \
        [llength $twice] [string match "datasheet.md line * (row gain, column typical): committed 20.02, run 20.00" [lindex $twice 0]] \
        [expr {[llength $lost] > 0}] [string match "*lines committed against*" [lindex $lost 0]]
} -result {{} {} 1 1 1 1}

test datasheet-12 {finebias datasheet --check passes on its own output and fails on a changed figure or plot} -body {
    set copy [case_copy checked]
    set out [file join $copy out]
    set arguments [program_options $copy $out]
    run_program tclsh $tool datasheet {*}$arguments
    lassign [run_program tclsh $tool datasheet --check {*}$arguments] clean clean_output

    set path [file join $out datasheet.md]
    set text [read_file $path]
    write_text $path [string map {"| current | mA | 0.500 | 0.799 |" "| current | mA | 0.500 | 0.797 |"} $text]
    lassign [run_program tclsh $tool datasheet --check {*}$arguments] changed changed_output
    write_text $path $text

    set plot [file join $out figures corners.svg]
    write_text $plot [string map {{<title>ss_hot: 12.00 dB</title>} {<title>ss_hot: 12.50 dB</title>}} [read_file $plot]]
    lassign [run_program tclsh $tool datasheet --check {*}$arguments] plotted plotted_output
    list $clean [string match "*agree with the run" $clean_output] \
        $changed [string match "*(row current, column typical): committed 0.797, run 0.799*" $changed_output] \
        $plotted [string match "*corners.svg line *: committed 12.50, run 12.00*" $plotted_output]
} -result {0 1 1 1 1 1}

test datasheet-13 {--check fails when the committed datasheet is missing} -body {
    set copy [case_copy uncommitted]
    lassign [run_program tclsh $tool datasheet --check {*}[program_options $copy [file join $copy nothing]]] status output
    list $status [string match "finebias: *nothing/datasheet.md: no such committed datasheet" $output]
} -result {1 1}

# The sign-off lists its faults in the order that they finish, which
# changes with the cores that the run had.
test datasheet-14 {two faults listed in either order give the same datasheet} -body {
    set first {{"name": "guard_ring_removed", "status": "pass", "text": "caught by spec:rings_missing: 1 (at most 0) at tt; 2 values from 1 to 1, 2 outside"}}
    set second {{"name": "dnw_floating", "status": "pass", "text": "caught by spec:wells_missing: 1 (at most 0) at tt; 2 values from 1 to 1, 2 outside"}}
    set texts {}
    foreach {name order} [list forward "$first,\n    $second" backward "$second,\n    $first"] {
        set copy [case_copy faults_$name]
        set path [file join $copy run report.json]
        set report [read_file $path]
        if {![regsub {\{"name": "guard_ring_removed"[^\n]*\}} $report $order report]} {
            error "the case's report has no fault to reorder"
        }
        write_text $path $report
        lassign [run_program tclsh $tool datasheet {*}[program_options $copy [file join $copy out]]] status output
        if {$status} { error "datasheet failed: $output" }
        lappend texts [string map [list $copy COPY] [read_file [file join $copy out datasheet.md]]]
    }
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [regexp {\| dnw_floating \|[^\n]*\n\| guard_ring_removed \|} [lindex $texts 0]]
} -result {1 1}

file delete -force $folder
cleanupTests
