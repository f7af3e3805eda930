# ============================================================================
# datasheet.tcl    datasheet and plots from a sign-off run
# ============================================================================

package require json
package require csv

namespace eval ::finebias::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The line that names the run's commit, which --check leaves out
    variable commit_prefix "Every figure of this datasheet and of its plots comes from"

    # Decimals printed for each unit.  Any other unit prints whole numbers
    # as such and the rest to 4 significant digits.
    variable decimals {
        dB      2
        dBm     2
        dB/dB   3
        mA      3
        %       2
        mV      2
        V       3
        um      2
    }

    # Units of the corner parameters
    variable parameter_units {
        lo_dbm  dBm
        rf_dbm  dBm
        f_lo    Hz
        f_rf    Hz
        f_step  Hz
        iref    A
        c_if    F
    }

    # Pins of the block.  Braced names are filled in from the typical corner.
    variable pins {
        VDD   {supply "supply, {vdd}, which also holds the deep n-wells"}
        VSS   {supply "ground and substrate"}
        RF    {input  "RF input at {f_rf}, AC-coupled on chip through CIN"}
        LOP   {input  "LO at {f_lo}, positive phase, on the p-wells of M1"}
        LON   {input  "LO at {f_lo}, negative phase, on the p-wells of M2"}
        IFP   {output "IF output at {f_if}, drain of M1"}
        IFN   {output "IF output at {f_if}, drain of M2"}
        IREF  {input  "reference current, {iref} drawn out of the pin"}
    }

    variable statistic_kinds {sigma 3sigma mean sigma/mean}
    variable number_pattern {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
}

source [file join $::finebias::datasheet::root benches fft_lib.tcl]
source [file join $::finebias::datasheet::root benches ports_lib.tcl]

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::finebias::datasheet::shown {path} {
    return [::finebias::limits::shown $path]
}

proc ::finebias::datasheet::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "[shown $path]: no such $what"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::finebias::datasheet::finite {value} {
    return [::fft::finite [string trim $value]]
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
# Only one-line keys are read, as ::finebias::limits does.

proc ::finebias::datasheet::unquote {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return [string map {\\\" \" \\\\ \\} $inner]
    }
    regsub {\s+#.*$} $text "" text
    return $text
}

proc ::finebias::datasheet::keys {block} {
    set found [dict create]
    foreach line [split $block \n] {
        if {[regexp {^\s*([A-Za-z_]+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set found $key [unquote $value]
        }
    }
    return $found
}

proc ::finebias::datasheet::canonical {value} {
    if {[string is double -strict $value]} {
        return [format %g $value]
    }
    return $value
}

# An inline table such as {temp = [-40, 27, 85], vdd = 0.6}, as a dict of lists.
proc ::finebias::datasheet::inline_table {text path row} {
    set text [string trim $text]
    if {![regexp {^\{(.*)\}$} $text -> inner]} {
        error "[shown $path]: row $row has at = $text, not an inline table"
    }
    set found [dict create]
    foreach {whole key value} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|[^,]+)} $inner] {
        set value [string trim $value]
        if {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] { canonical [unquote $item] }]
        } else {
            set value [list [canonical [unquote $value]]]
        }
        dict set found $key $value
    }
    if {![dict size $found]} {
        error "[shown $path]: row $row has an empty at"
    }
    return $found
}

proc ::finebias::datasheet::header_keys {path} {
    set text [read_text $path "sign-off configuration"]
    regsub -line {^\[.*} $text \x01 text
    return [keys [lindex [split $text \x01] 0]]
}

# The configuration's name and its files, included ones first.
proc ::finebias::datasheet::configuration {path} {
    variable root
    set header [header_keys $path]
    set name [file rootname [file tail $path]]
    if {[dict exists $header name]} {
        set name [dict get $header name]
    }
    set files {}
    if {[dict exists $header include]} {
        set value [dict get $header include]
        set included [regexp -all -inline {"[^"]+"} $value]
        if {![llength $included]} {
            set included [list $value]
        }
        foreach item $included {
            set item [string trim $item \"]
            set file [file join $root $item]
            if {![file readable $file]} {
                error "[shown $path]: included file $item is not there"
            }
            lappend files [list $file locked]
        }
    }
    lappend files [list $path project]
    return [dict create name $name path $path files $files]
}

proc ::finebias::datasheet::spec_rows {configuration} {
    variable statistic_kinds
    set rows {}
    set names {}
    foreach entry [dict get $configuration files] {
        lassign $entry path source
        foreach block [::finebias::limits::blocks $path spec] {
            set found [keys $block]
            foreach key {name figure} {
                if {![dict exists $found $key] || [dict get $found $key] eq ""} {
                    error "[shown $path]: a spec row has no $key"
                }
            }
            set name [dict get $found name]
            if {$name in $names} {
                error "[shown $path]: row $name is written twice"
            }
            lappend names $name
            set row [dict create name $name figure [dict get $found figure] source $source path $path \
                unit "" about "" stretch 0 statistic "" samples 0 at {} corners {}]
            foreach key {unit about statistic} {
                if {[dict exists $found $key]} { dict set row $key [dict get $found $key] }
            }
            foreach key {min max} {
                if {[dict exists $found $key]} {
                    if {![finite [dict get $found $key]]} {
                        error "[shown $path]: row $name has $key = [dict get $found $key], not a number"
                    }
                    dict set row $key [dict get $found $key]
                }
            }
            if {![dict exists $row min] && ![dict exists $row max]} {
                error "[shown $path]: row $name has no min or max"
            }
            if {[dict exists $found stretch]} {
                dict set row stretch [expr {[dict get $found stretch] eq "true"}]
            }
            if {[dict exists $found samples]} {
                set count [dict get $found samples]
                if {![string is integer -strict $count] || $count < 2} {
                    error "[shown $path]: row $name has samples = $count, not a count of 2 or more"
                }
                dict set row samples $count
                if {[dict get $row statistic] ni $statistic_kinds} {
                    error "[shown $path]: row $name has samples but its statistic is '[dict get $row statistic]', not one of [join $statistic_kinds {, }]"
                }
            }
            if {[dict exists $found at]} {
                dict set row at [inline_table [dict get $found at] $path $name]
            }
            if {[dict exists $found corners]} {
                dict set row corners [lmap item [regexp -all -inline {"[^"]+"} [dict get $found corners]] { string trim $item \" }]
            }
            lappend rows $row
        }
    }
    if {![llength $rows]} {
        error "[shown [dict get $configuration path]]: no spec rows"
    }
    return $rows
}

proc ::finebias::datasheet::benches {configuration} {
    set found [dict create]
    foreach entry [dict get $configuration files] {
        set path [lindex $entry 0]
        foreach block [::finebias::limits::blocks $path bench] {
            set keys [keys $block]
            if {![dict exists $keys name]} {
                error "[shown $path]: a bench has no name"
            }
            set reason ""
            if {[dict exists $keys no_corners]} { set reason [dict get $keys no_corners] }
            dict set found [dict get $keys name] $reason
        }
    }
    return $found
}

# Corners in the order of the files, with their conditions and the file.
proc ::finebias::datasheet::corners {configuration} {
    set found [dict create]
    foreach entry [dict get $configuration files] {
        set path [lindex $entry 0]
        if {![llength [::finebias::limits::blocks $path]]} { continue }
        foreach name [::finebias::limits::corners $path] {
            if {[catch {::finebias::limits::corner $name $path} conditions]} {
                error "[shown $path]: $conditions"
            }
            dict set conditions path $path
            dict set found $name $conditions
        }
    }
    if {![dict size $found]} {
        error "[shown [dict get $configuration path]]: no corners"
    }
    return $found
}

# The typical corner: tt itself, or else the first at the typical process.
proc ::finebias::datasheet::typical_corner {corners} {
    if {[dict exists $corners tt]} { return tt }
    dict for {name conditions} $corners {
        if {[dict get $conditions process] eq "tt"} { return $name }
    }
    return ""
}

# Descriptions of the corner parameters from the comment table of the file
# that holds the corners.
proc ::finebias::datasheet::parameter_notes {corners} {
    set path [dict get [lindex [dict values $corners] 0] path]
    set notes [dict create]
    foreach line [split [read_text $path "limits file"] \n] {
        if {[regexp {^#\s+(\w+)\s{2,}(\S.*)$} $line -> name text]} {
            dict set notes $name $text
        }
    }
    dict for {corner conditions} $corners {
        foreach name [dict keys [dict get $conditions params]] {
            if {![dict exists $notes $name]} {
                error "[shown $path]: corner parameter $name has no description in the file's comments"
            }
        }
    }
    return $notes
}

proc ::finebias::datasheet::ports {path cell} {
    set text [read_text $path "netlist"]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "[shown $path]: no .subckt $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# ----------------------------------------------------------------------------
# Report and figures of the run
# ----------------------------------------------------------------------------

proc ::finebias::datasheet::read_report {path name} {
    set text [read_text $path "sign-off report"]
    if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
        error "[shown $path]: not a JSON report"
    }
    foreach key {name verdict version figures checks} {
        if {![dict exists $report $key]} {
            error "[shown $path]: the report has no $key"
        }
    }
    if {[dict get $report name] ne $name} {
        error "[shown $path]: report of configuration '[dict get $report name]', not $name"
    }
    dict for {figure value} [dict get $report figures] {
        if {![finite $value]} {
            error "[shown $path]: figure $figure is '$value', not a number"
        }
    }
    if {![dict exists $report checks spec items] || ![dict exists $report checks spec notes]} {
        error "[shown $path]: the report has no spec check"
    }
    return $report
}

# Stretch rows that the run could not measure, with the reason it gave.
proc ::finebias::datasheet::unmeasured {report} {
    set found [dict create]
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), not measured: (.*)$} $note -> row reason]} {
            dict set found $row $reason
        }
    }
    return $found
}

# A values.csv place such as "tt", "fs_cold vdd=0.6" or
# "tt temp=-40, sigma of 30 samples".
proc ::finebias::datasheet::place {where} {
    set statistic ""
    set count 0
    regexp {^(.*), (\S+) of (\d+) samples$} $where -> where statistic count
    set words [regexp -all -inline {\S+} $where]
    set conditions [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            return ""
        }
        dict set conditions $key [canonical $value]
    }
    if {![llength $words]} { return "" }
    return [dict create corner [lindex $words 0] conditions $conditions statistic $statistic count $count]
}

proc ::finebias::datasheet::read_values {path} {
    set lines [split [string trim [read_text $path "table of figures"]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "[shown $path]: header is '[lindex $lines 0]', not 'row,where,value,unit,netlist'"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            error "[shown $path]: line $number has not 5 fields"
        }
        lassign $fields row where value unit netlist
        if {![finite $value]} {
            error "[shown $path]: line $number holds '$value' for $row at $where, not a number"
        }
        set located [place $where]
        if {$located eq ""} {
            error "[shown $path]: line $number has the place '$where', which cannot be read"
        }
        lappend found [dict merge $located [dict create row $row where $where value [expr {double($value)}] \
            unit $unit netlist $netlist]]
    }
    return $found
}

proc ::finebias::datasheet::kind {row benches} {
    if {[dict get $row samples] > 0} { return statistic }
    set bench [lindex [split [dict get $row figure] .] 0]
    if {[dict exists $benches $bench] && [dict get $benches $bench] ne ""} { return layout }
    return corner
}

# Every combination of a row's at conditions, as dicts.
proc ::finebias::datasheet::combinations {at} {
    set found [list [dict create]]
    dict for {key values} $at {
        set grown {}
        foreach partial $found {
            foreach value $values {
                lappend grown [dict merge $partial [dict create $key $value]]
            }
        }
        set found $grown
    }
    return $found
}

proc ::finebias::datasheet::same_conditions {first second} {
    if {[dict size $first] != [dict size $second]} { return 0 }
    dict for {key value} $first {
        if {![dict exists $second $key] || [dict get $second $key] ne $value} { return 0 }
    }
    return 1
}

# The points of one row in the order of the corners and of its at
# conditions, each {corner conditions values netlist}.  Every point that the
# row asks for must have a figure, and no figure may lie elsewhere.
proc ::finebias::datasheet::points {row entries corners values_path} {
    set name [dict get $row name]
    set expected [combinations [dict get $row at]]
    set names [dict keys $corners]
    if {[dict get $row samples] > 0} {
        # Samples run at the typical corner or at its corners only.
        set names [lsort -unique [lmap entry $entries { dict get $entry corner }]]
        set names [lmap corner [dict keys $corners] { expr {$corner in $names ? $corner : [continue]} }]
        if {![llength $names]} {
            error "[shown $values_path]: row $name has no figure"
        }
    } elseif {[llength [dict get $row corners]]} {
        set names [dict get $row corners]
    }
    set found {}
    set used {}
    foreach corner $names {
        foreach conditions $expected {
            set values {}
            set netlist ""
            set index 0
            foreach entry $entries {
                if {[dict get $entry corner] eq $corner && [same_conditions [dict get $entry conditions] $conditions]} {
                    lappend values [dict get $entry value]
                    set netlist [dict get $entry netlist]
                    lappend used $index
                }
                incr index
            }
            if {![llength $values]} {
                error "[shown $values_path]: row $name has no figure at [label $corner $conditions]"
            }
            lappend found [dict create corner $corner conditions $conditions values [lsort -real $values] netlist $netlist]
        }
    }
    set index 0
    foreach entry $entries {
        if {$index ni $used} {
            error "[shown $values_path]: row $name has a figure at '[dict get $entry where]', which the specification does not ask for"
        }
        incr index
    }
    return $found
}

proc ::finebias::datasheet::label {corner conditions} {
    set words [list $corner]
    dict for {key value} $conditions {
        switch -- $key {
            vdd     { lappend words "$value V" }
            temp    { lappend words "$value C" }
            default { lappend words "$key = $value" }
        }
    }
    return [join $words ", "]
}

proc ::finebias::datasheet::margin {row value} {
    set distance Inf
    if {[dict exists $row min]} { set distance [expr {min($distance, $value - [dict get $row min])}] }
    if {[dict exists $row max]} { set distance [expr {min($distance, [dict get $row max] - $value)}] }
    return $distance
}

# Least, typical and greatest figure of a row, its worst figure with the
# place and margin, and the number of points outside the limits.  A tie
# goes to the place whose name sorts first, so neither the order of
# values.csv nor that of the corners matters.
proc ::finebias::datasheet::summary {row points corners} {
    set typical_corner [typical_corner $corners]
    set least Inf
    set greatest -Inf
    set worst ""
    set worst_margin Inf
    set worst_place ""
    set outside 0
    set typical {}
    foreach point $points {
        set corner [dict get $point corner]
        set conditions [dict get $point conditions]
        set point_outside 0
        foreach value [dict get $point values] {
            set least [expr {min($least, $value)}]
            set greatest [expr {max($greatest, $value)}]
            set distance [margin $row $value]
            set place [label $corner $conditions]
            if {$distance < $worst_margin || ($distance == $worst_margin && [string compare $place $worst_place] < 0)} {
                set worst_place $place
                set worst_margin $distance
                set worst [dict create value $value corner $corner conditions $conditions]
            }
            if {$distance < 0} { set point_outside 1 }
        }
        incr outside $point_outside
        if {$corner eq $typical_corner && ![llength $typical]} {
            set typical_temp [dict get $corners $corner temp]
            if {![dict exists $conditions temp] || [dict get $conditions temp] == $typical_temp} {
                set typical [dict get $point values]
            }
        }
    }
    return [dict create least $least greatest $greatest typical $typical worst $worst \
        margin $worst_margin outside $outside count [llength $points]]
}

# ----------------------------------------------------------------------------
# Two-tone windows
# ----------------------------------------------------------------------------

# Levels of both windows of one twotone run and the intercept of the 1:1
# and 3:1 lines through the lower level's tones.  Every level is the power
# that the peak voltage delivers into 50 ohm, as the IIP3 is given.
proc ::finebias::datasheet::intercept {folder params} {
    foreach key {f_lo f_rf f_step} {
        if {![dict exists $params $key] || ![finite [dict get $params $key]]} {
            error "the typical corner has no parameter $key"
        }
    }
    set windows {}
    foreach name {window1 window2} {
        set path [file join $folder $name.dat]
        if {![file isfile $path]} {
            error "[shown $path]: no such window file"
        }
        if {[catch {::fft::tones [::fft::read_window $path] \
                [dict get $params f_lo] [dict get $params f_rf] [dict get $params f_step]} tones]} {
            set message [lindex [split $tones \n] 0]
            if {[string match "$path: *" $message]} {
                set message [string range $message [string length "$path: "] end]
            }
            error "[shown $path]: $message"
        }
        lappend windows $name $tones
    }
    if {[catch {::fft::figures [dict get $windows window1] [dict get $windows window2]} figures]} {
        error "[shown $folder]: $figures"
    }

    set offset [expr {[::fft::dbm 1.0] - [::fft::db 1.0]}]
    set levels [dict create]
    dict for {name tones} $windows {
        dict set levels $name [dict create \
            rf  [::fft::dbm [dict get $tones rf]] \
            if  [::fft::dbm [dict get $tones if]] \
            im3 [expr {[::fft::im3_db $tones] + $offset}]]
    }
    if {[dict get $levels window1 rf] <= [dict get $levels window2 rf]} {
        lassign {window1 window2} lower upper
    } else {
        lassign {window2 window1} lower upper
    }
    set low [dict get $levels $lower]
    set input [::fft::intercept [dict get $low rf] [dict get $low if] [dict get $low im3]]
    set output [expr {[dict get $low if] + $input - [dict get $low rf]}]
    return [dict create levels $levels lower $lower upper $upper iip3 $input oip3 $output \
        gain [dict get $figures gain_db] fft_iip3 [dict get $figures iip3_dbm] \
        if_slope [dict get $figures if_slope] im3_slope [dict get $figures im3_slope]]
}

# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

proc ::finebias::datasheet::statistics {values} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# The figures that the statistic gives from mean and sigma, as values.csv
# lists them.
proc ::finebias::datasheet::statistic_values {statistic mean sigma} {
    switch -- $statistic {
        sigma      { return [list $sigma] }
        3sigma     { return [list [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]] }
        mean       { return [list $mean] }
        sigma/mean { return [list [expr {$sigma / $mean}]] }
    }
}

proc ::finebias::datasheet::folder_name {corner conditions} {
    set words [list $corner]
    dict for {key value} $conditions {
        lappend words $key $value
    }
    return [join $words _]
}

# Samples of a statistic row at each of its points, read from each seed's
# run.log, and held against the run's own statistic.
proc ::finebias::datasheet::samples {row points run values_path} {
    set name [dict get $row name]
    set figure [lindex [split [dict get $row figure] .] 1]
    set bench [lindex [split [dict get $row figure] .] 0]
    set found {}
    foreach point $points {
        set base [folder_name [dict get $point corner] [dict get $point conditions]]
        set values {}
        for {set seed 1} {$seed <= [dict get $row samples]} {incr seed} {
            set path [file join $run spec $bench ${base}_sample_$seed run.log]
            set text [read_text $path "run log"]
            set printed [regexp -all -inline -line "^$figure = (\\S+)\\s*\$" $text]
            if {[llength $printed] != 2} {
                error "[shown $path]: prints $figure [expr {[llength $printed] / 2}] times, not once"
            }
            set value [lindex $printed 1]
            if {![finite $value]} {
                error "[shown $path]: $figure is '$value', not a number"
            }
            lappend values [expr {double($value)}]
        }
        lassign [statistics $values] mean sigma
        set expected [statistic_values [dict get $row statistic] $mean $sigma]
        foreach stated [lsort -real [dict get $point values]] computed [lsort -real $expected] {
            if {$stated eq "" || $computed eq "" || abs($stated - $computed) > 1e-6 * max(abs($computed), 1e-9)} {
                error "[shown $values_path]: row $name at [label [dict get $point corner] [dict get $point conditions]] is not the [dict get $row statistic] of its samples' run.log ([join $expected {, }])"
            }
        }
        lappend found [dict create point $point values $values mean $mean sigma $sigma]
    }
    return $found
}

# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

proc ::finebias::datasheet::pending {path} {
    set found {}
    foreach line [split [read_text $path "pending list"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} { continue }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        lappend found [list $key $reason]
    }
    return $found
}

# ----------------------------------------------------------------------------
# Model of the datasheet
# ----------------------------------------------------------------------------

# The run's commit from git, after holding the report's inputs against the
# checkout, because a run older than the checkout would be named wrongly.
proc ::finebias::datasheet::checkout_commit {report report_path} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty 2>@1} hash] || ![regexp {^[0-9a-f]{7,40}(-dirty)?$} $hash]} {
        error "git cannot name the checkout's commit, so name the run's commit with --commit"
    }
    if {![dict exists $report inputs]} {
        return $hash
    }
    package require sha256
    set tracked [split [exec git -C $root ls-files] \n]
    dict for {path digest} [dict get $report inputs] {
        set full [file join $root $path]
        if {$path ni $tracked || ![file isfile $full]} { continue }
        if {[::sha2::sha256 -hex -filename $full] ne $digest} {
            error "[shown $report_path]: the run read another $path than the checkout holds, so name the run's commit with --commit"
        }
    }
    return $hash
}

proc ::finebias::datasheet::collect {options} {
    set run [file normalize [dict get $options run]]
    set configuration [configuration [file normalize [dict get $options config]]]
    set rows [spec_rows $configuration]
    set benches [benches $configuration]
    set corners [corners $configuration]
    set notes [parameter_notes $corners]
    set typical [typical_corner $corners]
    if {$typical eq ""} {
        error "[shown [dict get $configuration path]]: no corner at the typical process"
    }
    set ports [ports [file normalize [dict get $options netlist]] [dict get $configuration name]]

    set report_path [file join $run report.json]
    set report [read_report $report_path [dict get $configuration name]]
    set values_path [file join $run spec values.csv]
    set entries [read_values $values_path]
    set missing [unmeasured $report]
    set pending [pending [file normalize [dict get $options pending]]]

    # rows and their figures
    set judged {}
    foreach row $rows {
        set name [dict get $row name]
        dict set row kind [kind $row $benches]
        set own [lmap entry $entries { expr {[dict get $entry row] eq $name ? $entry : [continue]} }]
        if {![dict exists $report figures spec.$name]} {
            if {[dict get $row stretch] && [dict exists $missing $name]} {
                if {[llength $own]} {
                    error "[shown $values_path]: row $name has figures, but the report calls it not measured"
                }
                dict set row measured 0
                dict set row reason [dict get $missing $name]
                lappend judged $row
                continue
            }
            error "[shown $report_path]: no figure for row $name"
        }
        set points [points $row $own $corners $values_path]
        set summary [summary $row $points $corners]
        set stated [dict get $report figures spec.$name]
        set worst [dict get $summary worst value]
        if {abs($stated - $worst) > 1e-9 * max(abs($worst), 1.0)} {
            error "[shown $report_path]: spec.$name is $stated, but the worst figure of values.csv is $worst"
        }
        if {[dict get $row kind] eq "layout"} {
            foreach point $points {
                if {[lsort -unique -real [dict get $point values]] ne [list $worst]} {
                    error "[shown $values_path]: row $name is measured once, but its figures differ between corners"
                }
            }
        }
        dict set row measured 1
        dict set row points $points
        dict set row summary $summary
        dict set row netlists [lsort -unique [lmap point $points { dict get $point netlist }]]
        if {[dict get $row kind] eq "statistic"} {
            dict set row samples_found [samples $row $points $run $values_path]
        }
        lappend judged $row
    }

    # two-tone intercept at the typical corner, held against the run's own figures
    set by_name [dict create]
    foreach row $judged { dict set by_name [dict get $row name] $row }
    foreach name {gain iip3} {
        if {![dict exists $by_name $name] || ![dict get $by_name $name measured]} {
            error "[shown [dict get $configuration path]]: no measured row $name"
        }
    }
    set folder [file join $run spec twotone $typical]
    set intercept [intercept $folder [dict get $corners $typical params]]
    foreach {name key} {gain gain iip3 fft_iip3} {
        set stated ""
        foreach point [dict get $by_name $name points] {
            if {[dict get $point corner] eq $typical && ![dict size [dict get $point conditions]]} {
                set stated [lindex [dict get $point values] 0]
            }
        }
        if {$stated eq "" || abs($stated - [dict get $intercept $key]) > 1e-3} {
            error "[shown $folder]: its windows give $name [format %.6f [dict get $intercept $key]], but values.csv has '$stated' at $typical"
        }
    }

    # what a user must repeat, the ports and the noise records of the same run
    set conditions [bench_conditions $configuration [dict get $corners $typical params] \
        [file normalize [dict get $options wells]]]
    set impedances [port_impedances $configuration $run $corners]
    set noise [dict create]
    if {[dict exists $by_name noise_figure]} {
        set noise [noise_records $run [dict get $by_name noise_figure]]
    }

    set commit [dict get $options commit]
    if {$commit eq ""} {
        set commit [checkout_commit $report $report_path]
    }
    return [dict create configuration $configuration rows $judged corners $corners notes $notes \
        typical $typical ports $ports conditions $conditions impedances $impedances noise $noise netlist [file normalize [dict get $options netlist]] report $report pending $pending intercept $intercept \
        commit $commit run $run command [dict get $options command] \
        pending_path [file normalize [dict get $options pending]]]
}

# ----------------------------------------------------------------------------
# Testbench conditions, port impedances and noise records
# ----------------------------------------------------------------------------

# The keys of one bench of the configuration.
proc ::finebias::datasheet::bench_keys {configuration name} {
    foreach entry [dict get $configuration files] {
        set path [lindex $entry 0]
        foreach block [::finebias::limits::blocks $path bench] {
            set keys [keys $block]
            if {[dict exists $keys name] && [dict get $keys name] eq $name} {
                return $keys
            }
        }
    }
    error "[shown [dict get $configuration path]]: no bench named $name"
}

# A SPICE value such as 100p, 1G or 50, in base units.
proc ::finebias::datasheet::spice_value {text} {
    variable number_pattern
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $lower -> mantissa suffix]
            && [regexp $number_pattern $mantissa]} {
        set value [expr {double($mantissa)}]
        if {$suffix ne ""} { set value [expr {$value * [dict get $scales $suffix]}] }
        return $value
    }
    error "'$text' is not a SPICE value"
}

# The value of one two-terminal element of a deck, as its line gives it.
proc ::finebias::datasheet::element_value {text path name} {
    if {![regexp -line -nocase "^$name\\s+\\S+\\s+\\S+\\s+(\\S+)\\s*\$" $text -> value]} {
        error "[shown $path]: no element $name with a value"
    }
    if {[catch {spice_value $value} found]} {
        error "[shown $path]: $name has $found"
    }
    return $found
}

# What a user must repeat of the two-tone testbench: sources, coupling and
# DC path, the junctions beside the netlist and the transient's step.
proc ::finebias::datasheet::bench_conditions {configuration params wells_path} {
    set deck [dict get [bench_keys $configuration twotone] deck]
    # The sign-off runs from the project's folder, so a deck is named from it.
    set path [file normalize [file join $::finebias::datasheet::root $deck]]
    set text [read_text $path "twotone testbench"]
    set found [dict create deck $deck]
    foreach name {RRF RLOP RLON CRF CLOP CLON RRFDC} {
        dict set found $name [element_value $text $path $name]
    }
    foreach {name pin} {XWELLP LOP XWELLN LON} {
        set pattern "^$name\\s+$pin\\s+VDD\\s+pw2dn_junction\\s+area=\\{(\\w+)\\}\\s+perim=\\{(\\w+)\\}\\s*\$"
        if {![regexp -line $pattern $text -> area perim]} {
            error "[shown $path]: no junction $name from $pin to VDD"
        }
        dict set found $name [list $area $perim]
    }
    if {![regexp -line {^\.include\s+\$ROOT/(\S+pw2dn\S*\.spice)\s*$} $text -> junction]} {
        error "[shown $path]: no include of the well junction card"
    }
    dict set found junction $junction
    if {![regexp -line {^\.param\s+window\s*=\s*\{1/f_step\}\s*$} $text]
            || ![regexp -line {^\.param\s+grid_step\s*=\s*\{window/(\d+)\}\s*$} $text -> points]} {
        error "[shown $path]: no window of 1/f_step or grid_step of window/N"
    }
    if {![regexp -line {^\.tran\s+\{grid_step\}\s+\S+\s+0\s+\{grid_step\}\s*$} $text]} {
        error "[shown $path]: the .tran line does not take grid_step as its step and maximum step"
    }
    set options [regexp -all -inline -line -nocase {^\.options?\s.*$} $text]
    if {[llength $options]} {
        error "[shown $path]: it sets [join $options {; }], which the datasheet does not describe"
    }
    if {![dict exists $params f_step] || ![dict exists $params c_if]} {
        error "the typical corner gives no f_step or c_if"
    }
    dict set found points $points
    dict set found step [expr {1.0 / [dict get $params f_step] / $points}]
    dict set found c_if [dict get $params c_if]

    # areas and perimeters that the layout wrote
    set wells [read_text $wells_path "well file"]
    foreach name {XWELLP XWELLN} {
        set values {}
        foreach parameter [dict get $found $name] {
            if {![regexp "(?:^|\\s)$parameter=(\\S+)" $wells -> value] || ![finite $value]} {
                error "[shown $wells_path]: no $parameter"
            }
            lappend values $value
        }
        dict set found $name $values
    }
    dict set found wells $wells_path
    return $found
}

# Port impedances of every corner's ports run, as ::ports::read_run gives
# them.  A configuration without the ports bench fails.
proc ::finebias::datasheet::port_impedances {configuration run corners} {
    bench_keys $configuration ports
    set found [dict create]
    dict for {corner conditions} $corners {
        set params [dict get $conditions params]
        foreach key {f_rf f_lo} {
            if {![dict exists $params $key]} {
                error "corner $corner gives no $key"
            }
        }
        set frequencies [dict create f_rf [dict get $params f_rf] f_lo [dict get $params f_lo] \
            f_if [expr {[dict get $params f_rf] - [dict get $params f_lo]}]]
        set folder [file join $run spec ports $corner]
        if {[catch {::ports::read_run $folder $frequencies} impedances]} {
            error "[shown $folder]: [string map [list "$folder/" ""] $impedances]"
        }
        dict set found $corner $impedances
    }
    return $found
}

# The noise figure of each corner with the spread of one record, from the
# noise post script's lines, held against the row's figures.
proc ::finebias::datasheet::noise_records {run row} {
    set found [dict create]
    if {![dict get $row measured]} { return $found }
    foreach point [dict get $row points] {
        set corner [dict get $point corner]
        set folder [folder_name $corner [dict get $point conditions]]
        set path [file join $run spec noise $folder post.log]
        set text [read_text $path "noise post log"]
        set figures [dict create]
        foreach key {nf_dsb_db nf_spread_db} {
            set lines [regexp -all -inline -line "^$key\\s*=\\s*(\\S+)\\s*\$" $text]
            if {[llength $lines] != 2 || ![finite [lindex $lines 1]]} {
                error "[shown $path]: no single line '$key = NUMBER'"
            }
            dict set figures $key [lindex $lines 1]
        }
        set stated [lindex [dict get $point values] 0]
        if {abs([dict get $figures nf_dsb_db] - $stated) > 1e-5 * max(1.0, abs($stated))} {
            error "[shown $path]: nf_dsb_db is [dict get $figures nf_dsb_db], but values.csv has $stated at $corner"
        }
        dict set found [label $corner [dict get $point conditions]] $figures
    }
    return $found
}

# ----------------------------------------------------------------------------
# Numbers and words
# ----------------------------------------------------------------------------

proc ::finebias::datasheet::number {value unit} {
    variable decimals
    if {[dict exists $decimals $unit]} {
        set text [format %.[dict get $decimals $unit]f $value]
    } elseif {$value == round($value) && abs($value) < 1e12} {
        set text [format %.0f $value]
    } else {
        set text [format %.4g $value]
    }
    if {[string index $text 0] eq "-" && [expr {$text == 0}]} {
        set text [string range $text 1 end]
    }
    return $text
}

# A margin keeps the sign of the unrounded figure.
proc ::finebias::datasheet::signed {value unit} {
    set text [string trimleft [number [expr {abs($value)}] $unit] -]
    if {$value < 0} {
        return "-$text"
    }
    return "+$text"
}

proc ::finebias::datasheet::engineering {value unit} {
    if {$value == 0} { return "0 $unit" }
    foreach {prefix scale} {G 1e9 M 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $scale * 0.9999999} { break }
    }
    return "[format %.4g [expr {$value / $scale}]] $prefix$unit"
}

# An impedance as "R - jX".
proc ::finebias::datasheet::impedance_text {impedance} {
    lassign $impedance real imaginary
    set sign [expr {$imaginary < 0 ? "-" : "+"}]
    return "[format %.4g $real] $sign j[format %.4g [expr {abs($imaginary)}]]"
}

proc ::finebias::datasheet::bound {value} {
    return [format %g $value]
}

proc ::finebias::datasheet::limit_text {row} {
    set unit [dict get $row unit]
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[bound [dict get $row min]] to [bound [dict get $row max]]"
    } elseif {[dict exists $row min]} {
        set text ">= [bound [dict get $row min]]"
    } else {
        set text "<= [bound [dict get $row max]]"
    }
    switch -- [dict get $row statistic] {
        sigma      { set text "sigma $text" }
        3sigma     { set text "mean +/- 3 sigma, $text" }
        mean       { set text "mean $text" }
        sigma/mean { set text "sigma/mean $text" }
    }
    return $text
}

proc ::finebias::datasheet::series {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::finebias::datasheet::conditions_text {row corners} {
    switch -- [dict get $row kind] {
        layout { return "drawn layout, once" }
        statistic {
            set text "[dict get $row samples] samples"
            if {[dict get $row measured]} {
                set names [lsort -unique [lmap point [dict get $row points] { dict get $point corner }]]
                append text " at [join $names {, }]"
            }
        }
        default {
            if {[llength [dict get $row corners]]} {
                set text [join [dict get $row corners] ", "]
            } else {
                set text "[dict size $corners] corners"
            }
        }
    }
    dict for {key values} [dict get $row at] {
        switch -- $key {
            temp    { append text ", [series $values] C" }
            vdd     { append text ", [series $values] V" }
            default { append text ", $key = [series $values]" }
        }
    }
    if {[dict get $row measured] && "schematic" in [dict get $row netlists]} {
        append text ", schematic"
    }
    return $text
}

proc ::finebias::datasheet::cell {text} {
    return [string map {| \\|} $text]
}

# A table introduced elsewhere: header and rows as lists of cells.
proc ::finebias::datasheet::table {header rows} {
    set lines [list "| [join [lmap item $header { cell $item }] { | }] |"]
    lappend lines "|[join [lmap item $header { string repeat - [expr {[string length $item] + 2}] }] |]|"
    foreach row $rows {
        lappend lines "| [join [lmap item $row { cell $item }] { | }] |"
    }
    return $lines
}

proc ::finebias::datasheet::place_text {row corner conditions} {
    if {[dict get $row kind] eq "layout"} { return "layout" }
    return [label $corner $conditions]
}

# Cells minimum, typical, maximum, limit, margin, worst at and verdict of a
# measured row.
proc ::finebias::datasheet::figure_cells {row} {
    set unit [dict get $row unit]
    set summary [dict get $row summary]
    set typical [lmap value [dict get $summary typical] { number $value $unit }]
    set typical [join $typical " to "]
    set worst [dict get $summary worst]
    set verdict [expr {[dict get $summary margin] >= 0 ? "met" : "missed"}]
    if {[dict get $row kind] eq "layout"} {
        set least ""
        set greatest ""
    } else {
        set least [number [dict get $summary least] $unit]
        set greatest [number [dict get $summary greatest] $unit]
    }
    return [list $least $typical $greatest [limit_text $row] [signed [dict get $summary margin] $unit] \
        [place_text $row [dict get $worst corner] [dict get $worst conditions]] $verdict]
}

# ----------------------------------------------------------------------------
# Datasheet text
# ----------------------------------------------------------------------------

proc ::finebias::datasheet::run_line {model} {
    variable commit_prefix
    set configuration [dict get $model configuration]
    return "$commit_prefix `signoff run [shown [dict get $configuration path]]` at commit [dict get $model commit] (signoff [dict get $model report version]), whose report and run folders lie in [shown [dict get $model run]]."
}

proc ::finebias::datasheet::caption {model} {
    set configuration [dict get $model configuration]
    return "signoff run [shown [dict get $configuration path]] at [dict get $model commit]"
}

proc ::finebias::datasheet::fill {text params vdd} {
    set values [dict create vdd "$vdd V"]
    foreach {key unit} {f_rf Hz f_lo Hz iref A} {
        if {[dict exists $params $key]} { dict set values $key [engineering [dict get $params $key] $unit] }
    }
    if {[dict exists $params f_rf] && [dict exists $params f_lo]} {
        dict set values f_if [engineering [expr {[dict get $params f_rf] - [dict get $params f_lo]}] Hz]
    }
    dict for {key value} $values {
        set text [string map [list "{$key}" $value] $text]
    }
    if {[regexp {\{\w+\}} $text missing]} {
        error "the typical corner gives no value for $missing"
    }
    return $text
}

proc ::finebias::datasheet::markdown {model} {
    variable pins
    variable parameter_units
    set configuration [dict get $model configuration]
    set name [dict get $configuration name]
    set corners [dict get $model corners]
    set typical [dict get $model typical]
    set params [dict get $corners $typical params]
    set vdd [dict get $corners $typical vdd]
    set rows [dict get $model rows]
    set report [dict get $model report]
    set intercept [dict get $model intercept]
    set limits_path [dict get [lindex [dict values $corners] 0] path]

    set lines {}
    lappend lines "Generated by `finebias datasheet` with `[dict get $model command]` from the sign-off run in [shown [dict get $model run]]; edit the generator, not this file."
    lappend lines "" "# $name datasheet" ""

    # description
    lappend lines "## 1. Description" ""
    lappend lines [fill "The $name block is a single-balanced, bulk-driven downconversion mixer on the SKY130 process. It converts an RF input at {f_rf} with an LO at {f_lo} to a differential IF at {f_if} from a {vdd} supply. Two nfets (sky130_fd_pr__nfet_01v8) share the RF input on their gates through the on-chip MIM capacitor CIN, and each is drawn in isolated p-wells inside deep n-wells of its own. The differential LO drives the p-wells, so the body modulates the transconductance of each device and the drains carry the IF across two res_high_po loads to VDD. The gate bias comes from a replica diode, which the pfet_01v8_lvt mirror of the cell mixer_bias feeds from the reference current drawn out of IREF, so the pair runs at a set multiple of the replica current at every corner." $params $vdd]
    lappend lines ""

    # pins
    lappend lines "## 2. Pins" ""
    lappend lines "The ports of the cell $name are listed below, in the order of its netlist."
    lappend lines ""
    set pin_rows {}
    foreach port [dict get $model ports] {
        if {![dict exists $pins $port]} {
            error "[shown [dict get $model netlist]]: port $port has no description in the datasheet generator"
        }
        lassign [dict get $pins $port] direction text
        lappend pin_rows [list $port $direction [fill $text $params $vdd]]
    }
    lappend lines {*}[table {pin direction function} $pin_rows] ""

    # test conditions
    lappend lines "## 3. Test conditions" ""
    set sentence "Every figure is taken at the corners below, which [shown $limits_path] defines."
    set spec_notes [dict get $report checks spec notes]
    if {[lsearch -glob $spec_notes "resistors were typical in every run*"] >= 0
            && [lsearch -glob $spec_notes "capacitors were typical in every run*"] >= 0} {
        append sentence " No corner sets the resistors or capacitors, so they are at their typical values throughout."
    }
    lappend lines $sentence
    lappend lines ""
    set corner_rows {}
    dict for {corner conditions} $corners {
        lappend corner_rows [list $corner [dict get $conditions process] "[dict get $conditions temp] C" "[dict get $conditions vdd] V"]
    }
    lappend lines {*}[table {corner process temperature supply} $corner_rows] ""
    lappend lines "The testbenches read the parameters below from each corner and set none of their own."
    lappend lines ""
    set parameter_rows {}
    foreach key [dict keys $params] {
        set shown_values {}
        dict for {corner conditions} $corners {
            set value [dict get $conditions params $key]
            set text [expr {[dict exists $parameter_units $key] && [finite $value]
                ? [engineering $value [dict get $parameter_units $key]] : $value}]
            if {$text ni $shown_values} { lappend shown_values $text }
        }
        if {[llength $shown_values] > 1} {
            set shown_values [list]
            dict for {corner conditions} $corners {
                set value [dict get $conditions params $key]
                lappend shown_values "$corner [expr {[dict exists $parameter_units $key] ? [engineering $value [dict get $parameter_units $key]] : $value}]"
            }
        }
        lappend parameter_rows [list $key [join $shown_values ", "] [dict get $model notes $key]]
    }
    lappend lines {*}[table {parameter value meaning} $parameter_rows] ""
    lappend lines "The twotone testbench applies both RF tones at rf_dbm and again at a lower level in one run, and the IIP3 is extrapolated from the lower level. Gain and IIP3 are referred to the single-tone voltage at the RF pin, with IIP3 given as the power that this voltage delivers into 50 ohm."
    lappend lines ""
    # testbench conditions
    set bench [dict get $model conditions]
    lappend lines "### 3.1 Testbench conditions to repeat" ""
    lappend lines "A deck that is to give the figures of this datasheet must repeat the conditions below, which [dict get $bench deck] sets and the other testbenches share."
    lappend lines ""
    lappend lines "- RF and LO come from [engineering [dict get $bench RRF] ohm] sources (RRF, RLOP and RLON), each through a [engineering [dict get $bench CRF] F] coupling capacitor (CRF, CLOP and CLON) on the pin. The IF pins carry [engineering [dict get $bench c_if] F] each to ground and no resistive load."
    lappend lines "- The RF pin has its only DC path through RRFDC, [engineering [dict get $bench RRFDC] ohm] to ground. The on-chip CIN keeps the gate's bias off the pin."
    lassign [dict get $bench XWELLP] lop_area lop_perim
    lassign [dict get $bench XWELLN] lon_area lon_perim
    lappend lines "- Magic does not extract the isolated p-well to deep n-well junctions, so every testbench adds them beside the extracted netlist: XWELLP from LOP to VDD with an area of [format %.4f $lop_area] um^2 and a perimeter of [format %.3f $lop_perim] um, and XWELLN from LON to VDD with [format %.4f $lon_area] um^2 and [format %.3f $lon_perim] um, as [shown [dict get $bench wells]] gives them. Each is the subcircuit pw2dn_junction of [dict get $bench junction], the kit's diode card sky130_fd_pr__model__parasitic__diode_pw2dn without its series resistance, whose corner parameters come from the kit's library."
    lappend lines "- The transient takes [format %.2f [expr {[dict get $bench step] * 1e12}]] ps, one [dict get $bench points]th of the tone grid's period 1/f_step, as both its step and its maximum step, with ngspice's default tolerances (the deck sets no .options). Each window is one period, linearised onto [dict get $bench points] points of that step for the FFT. The IIP3 figures of this datasheet were taken with this step and these tolerances only."
    lappend lines ""

    # specification
    lappend lines "## 4. Electrical characteristics" ""
    lappend lines "The rows of the specification are listed below. Locked rows come from [shown $limits_path] and project rows from [shown [dict get $configuration path]]. Every row other than a stretch row must hold at each of its conditions on the extracted netlists."
    lappend lines ""
    set definition_rows {}
    foreach row $rows {
        lappend definition_rows [list [dict get $row name] [dict get $row source] [dict get $row figure] \
            [conditions_text $row $corners] [dict get $row about]]
    }
    lappend lines {*}[table {row source figure conditions description} $definition_rows] ""

    set binding [lmap row $rows { expr {[dict get $row stretch] ? [continue] : $row} }]
    lappend lines "The table below gives the least, typical and greatest figure of each binding row over its conditions. Typical is the $typical corner. The margin is the distance of the worst figure inside its nearer limit, in the unit of the row, so a negative margin is a miss."
    lappend lines ""
    set figure_rows {}
    foreach row $binding {
        lappend figure_rows [list [dict get $row name] [dict get $row unit] {*}[figure_cells $row]]
    }
    lappend lines {*}[table {row unit minimum typical maximum limit margin "worst at" verdict} $figure_rows] ""
    set kinds [lsort -unique [lmap row $binding { dict get $row kind }]]
    if {"statistic" in $kinds} {
        lappend lines "The matching rows are statistics over the samples at each temperature, so their minimum and maximum are taken over the temperatures and their typical figure is at [dict get $corners $typical temp] C. A row judged on mean plus and minus three sigma gives both bounds at each temperature."
        if {"layout" ni $kinds} { lappend lines "" }
    }
    if {"layout" in $kinds} {
        if {"statistic" in $kinds} { lappend lines "" }
        lappend lines "The rows read from the drawn layout are measured once and at no corner, so only their typical column is filled."
        lappend lines ""
    }

    # per corner
    set corner_rows [lmap row $binding {
        expr {[dict get $row kind] eq "corner" && ![dict size [dict get $row at]] ? $row : [continue]}
    }]
    lappend lines "### 4.1 Figures at each corner" ""
    lappend lines "The figures of the rows that are judged at every corner are listed below."
    lappend lines ""
    lappend lines {*}[corner_table $corner_rows $corners] ""

    # intercept
    lappend lines "### 4.2 Two-tone intercept" ""
    lappend lines "The tone levels of the two windows of the twotone run at $typical are listed below, as the power that each peak voltage delivers into 50 ohm. The IF is the differential output at the first RF tone, and IM3 is the power mean of the two third-order products."
    lappend lines ""
    set window_rows {}
    foreach window [list [dict get $intercept lower] [dict get $intercept upper]] role {lower upper} {
        set levels [dict get $intercept levels $window]
        lappend window_rows [list "$window.dat" $role [number [dict get $levels rf] dBm] \
            [number [dict get $levels if] dBm] [number [dict get $levels im3] dBm]]
    }
    lappend lines {*}[table {window level "RF pin (dBm)" "IF (dBm)" "IM3 (dBm)"} $window_rows] ""
    lappend lines "The 1:1 line through the lower IF point and the 3:1 line through the lower IM3 point meet at an input of [number [dict get $intercept iip3] dBm] dBm and an output of [number [dict get $intercept oip3] dBm] dBm (Figure 1). Between the two levels the IF grows by [number [dict get $intercept if_slope] dB/dB] dB/dB and IM3 by [number [dict get $intercept im3_slope] dB/dB] dB/dB."
    lappend lines ""
    lappend lines "!\[Figure 1. Two-tone intercept at $typical\](figures/intercept_tt.svg)" ""
    lappend lines "Figure 2 gives the gain and the IIP3 at each corner against their limits."
    lappend lines ""
    lappend lines "!\[Figure 2. Gain and IIP3 at each corner\](figures/corners.svg)" ""

    # matching
    set statistic_rows [lmap row $binding { expr {[dict get $row kind] eq "statistic" ? $row : [continue]} }]
    if {[llength $statistic_rows]} {
        lappend lines "### 4.3 Matching" ""
        lappend lines "The mismatch testbench prints one figure a sample, and the table below gives the mean and the standard deviation (divided by n - 1) of the samples at each temperature, as the sign-off takes them."
        lappend lines ""
        set sample_rows {}
        foreach row $statistic_rows {
            set unit [dict get $row unit]
            foreach found [dict get $row samples_found] {
                set point [dict get $found point]
                set mean [dict get $found mean]
                set sigma [dict get $found sigma]
                lappend sample_rows [list [dict get $row name] [label [dict get $point corner] [dict get $point conditions]] \
                    [llength [dict get $found values]] "[number $mean $unit] $unit" "[number $sigma $unit] $unit" \
                    "[number [expr {$mean - 3 * $sigma}] $unit] $unit" "[number [expr {$mean + 3 * $sigma}] $unit] $unit"]
            }
        }
        lappend lines {*}[table {row "corner and temperature" samples mean sigma "mean - 3 sigma" "mean + 3 sigma"} $sample_rows] ""
        lappend lines "Figure 3 plots every sample with its mean and spread."
        lappend lines ""
        lappend lines "!\[Figure 3. Monte Carlo spread of the matching rows\](figures/mismatch.svg)" ""
    }

    # stretch rows
    set stretch [lmap row $rows { expr {[dict get $row stretch] ? $row : [continue]} }]
    lappend lines "## 5. Stretch rows" ""
    lappend lines "Stretch rows are measured and printed but gate nothing. Each is listed below with its figures, whether met or missed."
    lappend lines ""
    set stretch_rows {}
    foreach row $stretch {
        if {![dict get $row measured]} {
            lappend stretch_rows [list [dict get $row name] [dict get $row unit] [conditions_text $row $corners] \
                "" "" "" [limit_text $row] "" "" "" "not measured: [dict get $row reason]"]
            continue
        }
        lassign [figure_cells $row] least typical_text greatest limit margin worst verdict
        set summary [dict get $row summary]
        lappend stretch_rows [list [dict get $row name] [dict get $row unit] [conditions_text $row $corners] \
            $least $typical_text $greatest $limit $margin $worst \
            "[dict get $summary outside] of [dict get $summary count]" $verdict]
    }
    lappend lines {*}[table {row unit conditions minimum typical maximum limit margin "worst at" outside result} $stretch_rows] ""
    set measured [lmap row $stretch { expr {[dict get $row measured] && [dict get $row kind] eq "corner" ? $row : [continue]} }]
    if {[llength $measured]} {
        lappend lines "The figures of the measured stretch rows at each corner are listed below."
        lappend lines ""
        lappend lines {*}[corner_table $measured $corners] ""
    }

    # noise records
    set noise [dict get $model noise]
    if {[dict size $noise]} {
        lappend lines "The noise figure comes from one seeded transient record at each corner. The spread is the standard deviation of the figure that one such record gives, from the number of averaged bins and segments, as the noise post script prints it."
        lappend lines ""
        set noise_rows {}
        dict for {place figures} $noise {
            lappend noise_rows [list $place [number [dict get $figures nf_dsb_db] dB] [number [dict get $figures nf_spread_db] dB]]
        }
        lappend lines {*}[table {corner "noise figure (dB)" "spread of one record (dB)"} $noise_rows] ""
    }

    # layout
    lappend lines "## 6. Layout" ""
    lappend lines "The cell areas are the sign-off's LVS figures, and the wiring capacitance is that of its RC extraction."
    lappend lines ""
    set cell_rows {}
    set figures [dict get $report figures]
    foreach key [dict keys $figures *.area_um2] {
        set cell [string range $key 0 end-[string length .area_um2]]
        set wiring [expr {[dict exists $figures $cell.wiring_fF] ? [format %.1f [dict get $figures $cell.wiring_fF]] : ""}]
        lappend cell_rows [list $cell [format %.1f [dict get $figures $key]] $wiring \
            [item_status $report drc $cell] [item_status $report lvs $cell]]
    }
    if {![llength $cell_rows]} {
        error "the report has no cell area"
    }
    lappend lines {*}[table {cell "area (um^2)" "wiring (fF)" DRC LVS} $cell_rows] ""

    # views
    lappend lines "## 7. Views" ""
    lappend lines "A chip team takes the files below; README.md says how each is made and used."
    lappend lines ""
    lappend lines {*}[table {view file use} [list \
        [list GDS build/gds/mixer.gds "layout of the cell $name, with mixer_bias placed inside it"] \
        [list LEF build/lef/mixer.lef "abstract of $name for place and route; build/lef/mixer_bias.lef is the bias cell alone"] \
        [list netlist build/rc/mixer.spice "reduced RC netlist of the extracted block, subcircuit $name, without the well junctions of section 3.1"] \
        [list model "build/views/mixer.osdi, build/views/mixer.spice" "Verilog-A model compiled by OpenVAF, and the card mixer_view that picks its parameters by the kit's corner"]]] ""
    set by_name [dict create]
    foreach row $rows { dict set by_name [dict get $row name] $row }
    set compared {}
    foreach name {gain model_gain_run iip3 model_iip3_run current model_current_run} {
        if {[dict exists $by_name $name] && [dict get $by_name $name measured]
                && [dict get $by_name $name kind] eq "corner" && ![dict size [dict get $by_name $name at]]} {
            lappend compared [dict get $by_name $name]
        }
    }
    lappend lines "### 7.1 Model against the block" ""
    if {[llength [lmap row $compared { expr {[string match model_* [dict get $row name]] ? 1 : [continue]} }]]} {
        lappend lines "Each twotone run of this sign-off simulates the model beside the extracted block, with its own copies of the same sources, so both come from one run. The block's figures and the model's differences from them at each corner are below; section 4 gives their limits."
        lappend lines ""
        lappend lines {*}[corner_table $compared $corners] ""
    } else {
        lappend lines "The configuration holds no model row measured at every corner, so this run does not compare the model's gain, IIP3 or current with the block."
        lappend lines ""
    }
    set impedances [dict get $model impedances]
    set typical_ports [dict get $impedances $typical]
    set frequencies [dict create rf [dict get $params f_rf] lo [dict get $params f_lo] \
        if [expr {[dict get $params f_rf] - [dict get $params f_lo]}]]
    lappend lines "### 7.2 Port impedances" ""
    lappend lines "The ports testbench drives each port of the block and of the model with an AC current, LO and RF off, with each pin at its bias only (the supply, the reference current, RRFDC at the RF pin and the well junctions of the block). LO and IF are differential. The table gives the block at $typical, its least and greatest real and imaginary parts over the [dict size $impedances] corners, the model at $typical, and the model's error at $typical in percent of the block's magnitude."
    lappend lines ""
    set port_rows {}
    foreach {port title} {rf RF lo "LO, differential" if "IF, differential"} {
        set reals [lsort -real [lmap {corner entry} $impedances { lindex [dict get $entry $port block] 0 }]]
        set imaginaries [lsort -real [lmap {corner entry} $impedances { lindex [dict get $entry $port block] 1 }]]
        lassign [::ports::errors_pct [dict get $typical_ports $port block] [dict get $typical_ports $port model]] real_error imaginary_error
        lappend port_rows [list $title [engineering [dict get $frequencies $port] Hz] \
            [impedance_text [dict get $typical_ports $port block]] \
            "[format %.4g [lindex $reals 0]] to [format %.4g [lindex $reals end]]" \
            "[format %.4g [lindex $imaginaries 0]] to [format %.4g [lindex $imaginaries end]]" \
            [impedance_text [dict get $typical_ports $port model]] \
            "[signed $real_error %] %, [signed $imaginary_error %] %"]
    }
    lappend lines {*}[table [list port frequency "block at $typical (ohm)" "block real (ohm)" "block imaginary (ohm)" "model at $typical (ohm)" "model error (real, imaginary)"] $port_rows] ""

    # pending
    lappend lines "## 8. Open items" ""
    lappend lines "Every row of [shown [dict get $model pending_path]] is printed below as it stands. Each names an item that is not met yet and the reason."
    lappend lines ""
    lappend lines {*}[table {item reason} [dict get $model pending]] ""

    # run
    lappend lines "## 9. Sign-off run" ""
    lappend lines [run_line $model]
    lappend lines ""
    lappend lines "The run ended SIGNOFF [dict get $report verdict]. Its checks are listed below."
    lappend lines ""
    set check_rows {}
    set failing {}
    dict for {check body} [dict get $report checks] {
        set items [dict get $body items]
        set passed [llength [lmap item $items { expr {[dict get $item status] eq "pass" ? 1 : [continue]} }]]
        lappend check_rows [list $check [dict get $body status] "$passed of [llength $items]"]
        foreach item $items {
            if {[dict get $item status] ni {pass n/a}} {
                lappend failing [list $check [dict get $item name] [dict get $item status] [dict get $item text]]
            }
        }
    }
    lappend lines {*}[table {check status "items passed"} $check_rows] ""
    if {[llength $failing]} {
        lappend lines "The items below did not pass."
        lappend lines ""
        lappend lines {*}[table {check item status text} $failing] ""
    }
    if {[dict exists $report checks faults items]} {
        set fault_rows {}
        foreach item [dict get $report checks faults items] {
            if {[string match pending/* [dict get $item name]]} { continue }
            set result [dict get $item status]
            if {[regexp {^caught by (\S+): } [dict get $item text] -> caught]} {
                set result "caught by $caught"
            }
            lappend fault_rows [list [dict get $item name] $result]
        }
        # The sign-off lists its faults as they finish, so they are sorted.
        set fault_rows [lsort -index 0 $fault_rows]
        if {[llength $fault_rows]} {
            lappend lines "Each planted fault of the configuration must fail a check, and the run found them as below."
            lappend lines ""
            lappend lines {*}[table {fault result} $fault_rows] ""
        }
    }
    set notes {}
    dict for {check body} [dict get $report checks] {
        foreach note [dict get $body notes] {
            if {[string match "stretch row *" $note]} { continue }
            lappend notes "- $check: $note"
        }
    }
    if {[llength $notes]} {
        lappend lines "The run noted the following."
        lappend lines ""
        lappend lines {*}$notes ""
    }
    return "[join [lrange $lines 0 end-1] \n]\n"
}

proc ::finebias::datasheet::item_status {report check cell} {
    if {![dict exists $report checks $check items]} { return "" }
    foreach item [dict get $report checks $check items] {
        if {[dict get $item name] eq $cell} {
            return "[dict get $item status]: [dict get $item text]"
        }
    }
    return ""
}

# Corners down, rows across, for rows judged at each corner under one set
# of conditions.
proc ::finebias::datasheet::corner_table {rows corners} {
    set header [list corner]
    foreach row $rows {
        set unit [dict get $row unit]
        lappend header [expr {$unit eq "" ? [dict get $row name] : "[dict get $row name] ($unit)"}]
    }
    set found {}
    set corner_names [lsort -unique [concat {*}[lmap row $rows {
        lmap point [dict get $row points] { dict get $point corner }
    }]]]
    dict for {corner conditions} $corners {
        if {$corner ni $corner_names} { continue }
        set line [list $corner]
        foreach row $rows {
            set text ""
            foreach point [dict get $row points] {
                if {[dict get $point corner] eq $corner} {
                    set text [join [lmap value [dict get $point values] { number $value [dict get $row unit] }] ", "]
                }
            }
            lappend line $text
        }
        lappend found $line
    }
    return [table $header $found]
}

# ----------------------------------------------------------------------------
# SVG plots
# ----------------------------------------------------------------------------

proc ::finebias::datasheet::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc ::finebias::datasheet::px {value} {
    return [format %.1f $value]
}

# Range and step of an axis on a 1, 2, 2.5 or 5 grid, about six steps.
proc ::finebias::datasheet::ticks {low high} {
    if {$high - $low < 1e-9} {
        set low [expr {$low - 1.0}]
        set high [expr {$high + 1.0}]
    }
    set raw [expr {($high - $low) / 6.0}]
    set magnitude [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw * 0.999} { break }
    }
    set first [expr {floor($low / $step + 1e-9) * $step}]
    set last [expr {ceil($high / $step - 1e-9) * $step}]
    return [list $first $last $step]
}

proc ::finebias::datasheet::tick_text {value step} {
    set places 0
    while {$places < 6 && abs($step * 10 ** $places - round($step * 10 ** $places)) > 1e-6} {
        incr places
    }
    set text [format %.${places}f $value]
    if {[expr {$text == 0}]} { set text [string trimleft $text -] }
    return $text
}

# A plot area: box in pixels, the y axis as {low high step}, and the x
# axis either the same or a list of category names.
proc ::finebias::datasheet::area {left top width height x y {categories {}}} {
    return [dict create left $left top $top width $width height $height x $x y $y categories $categories]
}

proc ::finebias::datasheet::x_of {plot value} {
    set categories [dict get $plot categories]
    if {[llength $categories]} {
        return [expr {[dict get $plot left] + ($value + 0.5) * [dict get $plot width] / double([llength $categories])}]
    }
    lassign [dict get $plot x] low high
    return [expr {[dict get $plot left] + ($value - $low) / ($high - $low) * [dict get $plot width]}]
}

proc ::finebias::datasheet::y_of {plot value} {
    lassign [dict get $plot y] low high
    return [expr {[dict get $plot top] + ($high - $value) / ($high - $low) * [dict get $plot height]}]
}

proc ::finebias::datasheet::line {x1 y1 x2 y2 colour {extra ""}} {
    return "<line x1=\"[px $x1]\" y1=\"[px $y1]\" x2=\"[px $x2]\" y2=\"[px $y2]\" stroke=\"$colour\"$extra/>"
}

proc ::finebias::datasheet::text {x y content {extra ""}} {
    return "<text x=\"[px $x]\" y=\"[px $y]\"$extra>[escape $content]</text>"
}

proc ::finebias::datasheet::marker {shape x y colour title {size 4}} {
    set title "<title>[escape $title]</title>"
    switch -- $shape {
        circle {
            return "<circle cx=\"[px $x]\" cy=\"[px $y]\" r=\"$size\" fill=\"$colour\" stroke=\"$colour\">$title</circle>"
        }
        ring {
            return "<circle cx=\"[px $x]\" cy=\"[px $y]\" r=\"$size\" fill=\"$colour\" fill-opacity=\"0.45\" stroke=\"none\">$title</circle>"
        }
        square {
            set side [expr {2 * $size}]
            return "<rect x=\"[px [expr {$x - $size}]]\" y=\"[px [expr {$y - $size}]]\" width=\"$side\" height=\"$side\" fill=\"$colour\">$title</rect>"
        }
        diamond {
            set s [expr {1.5 * $size}]
            return "<path d=\"M [px $x] [px [expr {$y - $s}]] L [px [expr {$x + $s}]] [px $y] L [px $x] [px [expr {$y + $s}]] L [px [expr {$x - $s}]] [px $y] Z\" fill=\"$colour\">$title</path>"
        }
    }
}

# Frame, grid, ticks and axis titles of a plot area.
proc ::finebias::datasheet::axes {plot x_title y_title} {
    dict with plot {}
    set lines {}
    set right [expr {$left + $width}]
    set bottom [expr {$top + $height}]
    lassign $y low high step
    for {set value $low} {$value <= $high + $step * 1e-6} {set value [expr {$value + $step}]} {
        set position [y_of $plot $value]
        lappend lines [line $left $position $right $position "#dddddd"]
        lappend lines [text [expr {$left - 6}] [expr {$position + 4}] [tick_text $value $step] { text-anchor="end"}]
    }
    if {[llength $categories]} {
        set index 0
        foreach name $categories {
            set position [x_of $plot $index]
            lappend lines [line $position $bottom $position [expr {$bottom + 4}] "#000000"]
            lappend lines [text $position [expr {$bottom + 17}] $name { text-anchor="middle" font-size="11"}]
            incr index
        }
    } else {
        lassign $x low high step
        for {set value $low} {$value <= $high + $step * 1e-6} {set value [expr {$value + $step}]} {
            set position [x_of $plot $value]
            lappend lines [line $position $top $position $bottom "#dddddd"]
            lappend lines [text $position [expr {$bottom + 17}] [tick_text $value $step] { text-anchor="middle"}]
        }
    }
    lappend lines "<rect x=\"[px $left]\" y=\"[px $top]\" width=\"[px $width]\" height=\"[px $height]\" fill=\"none\" stroke=\"#000000\"/>"
    lappend lines [text [expr {$left + $width / 2.0}] [expr {$bottom + 38}] $x_title { text-anchor="middle"}]
    set middle [expr {$top + $height / 2.0}]
    lappend lines [text [expr {$left - 52}] $middle $y_title " text-anchor=\"middle\" transform=\"rotate(-90 [px [expr {$left - 52}]] [px $middle])\""]
    return $lines
}

# A legend box: entries of {shape colour label}, shape one of the markers
# or solid, dashed and whisker.
proc ::finebias::datasheet::legend {x y entries} {
    set width 0
    foreach entry $entries {
        set width [expr {max($width, 7 * [string length [lindex $entry 2]])}]
    }
    set height [expr {20 * [llength $entries] + 8}]
    set lines [list "<rect x=\"[px $x]\" y=\"[px $y]\" width=\"[px [expr {$width + 44}]]\" height=\"$height\" fill=\"#ffffff\" fill-opacity=\"0.9\" stroke=\"#888888\"/>"]
    set row [expr {$y + 16}]
    foreach entry $entries {
        lassign $entry shape colour label
        set middle [expr {$x + 18}]
        switch -- $shape {
            solid   { lappend lines [line [expr {$x + 6}] [expr {$row - 4}] [expr {$x + 30}] [expr {$row - 4}] $colour { stroke-width="1.5"}] }
            dashed  { lappend lines [line [expr {$x + 6}] [expr {$row - 4}] [expr {$x + 30}] [expr {$row - 4}] $colour { stroke-width="1.5" stroke-dasharray="6 4"}] }
            whisker { lappend lines [line $middle [expr {$row - 11}] $middle [expr {$row + 3}] $colour { stroke-width="1.5"}] }
            default {
                set marker [marker $shape $middle [expr {$row - 4}] $colour $label]
                lappend lines [regsub {<title>.*</title>} $marker ""]
            }
        }
        lappend lines [text [expr {$x + 38}] $row $label]
        set row [expr {$row + 20}]
    }
    return $lines
}

proc ::finebias::datasheet::document {width height title body caption} {
    set lines [list "<?xml version=\"1.0\" encoding=\"UTF-8\"?>"]
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "<rect width=\"$width\" height=\"$height\" fill=\"#ffffff\"/>"
    lappend lines [text [expr {$width / 2.0}] 24 $title { text-anchor="middle" font-size="15"}]
    lappend lines {*}$body
    lappend lines [text 10 [expr {$height - 10}] $caption { font-size="10" fill="#555555"}]
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}

# Figure 1: IF and IM3 against RF input at the typical corner.
proc ::finebias::datasheet::svg_intercept {model} {
    set intercept [dict get $model intercept]
    set lower [dict get $intercept lower]
    set upper [dict get $intercept upper]
    set low [dict get $intercept levels $lower]
    set high [dict get $intercept levels $upper]
    set input [dict get $intercept iip3]
    set output [dict get $intercept oip3]
    set blue "#1f5fa8"
    set red "#c0392b"

    set x [ticks [expr {[dict get $low rf] - 10}] [expr {max($input, [dict get $high rf]) + 5}]]
    set y [ticks [expr {min([dict get $low im3], [dict get $high im3]) - 10}] [expr {max($output, [dict get $high if]) + 5}]]
    set plot [area 85 45 520 330 $x $y]
    set body [axes $plot "RF input (dBm)" "output (dBm)"]
    lassign $x x_low
    lassign $y y_low

    # lines through the lower level, clipped to the plot
    lappend body "<defs><clipPath id=\"plot\"><rect x=\"85\" y=\"45\" width=\"520\" height=\"330\"/></clipPath></defs>"
    set if_start $x_low
    set im3_start [expr {max($x_low, [dict get $low rf] + ($y_low - [dict get $low im3]) / 3.0)}]
    foreach {start level slope colour} [list $if_start [dict get $low if] 1 $blue $im3_start [dict get $low im3] 3 $red] {
        set y_start [expr {$level + $slope * ($start - [dict get $low rf])}]
        lappend body [line [x_of $plot $start] [y_of $plot $y_start] [x_of $plot $input] [y_of $plot $output] $colour \
            { stroke-width="1.5" clip-path="url(#plot)"}]
    }
    set bottom [expr {45 + 330}]
    lappend body [line [x_of $plot $input] [y_of $plot $output] [x_of $plot $input] $bottom "#555555" { stroke-dasharray="2 3"}]
    lappend body [line 85 [y_of $plot $output] [x_of $plot $input] [y_of $plot $output] "#555555" { stroke-dasharray="2 3"}]

    foreach window [list $lower $upper] role {lower upper} {
        set levels [dict get $intercept levels $window]
        set rf [dict get $levels rf]
        lappend body [marker circle [x_of $plot $rf] [y_of $plot [dict get $levels if]] $blue \
            "IF, $role level ($window.dat): RF [number $rf dBm] dBm, IF [number [dict get $levels if] dBm] dBm"]
        lappend body [marker square [x_of $plot $rf] [y_of $plot [dict get $levels im3]] $red \
            "IM3, $role level ($window.dat): RF [number $rf dBm] dBm, IM3 [number [dict get $levels im3] dBm] dBm"]
    }
    lappend body [marker diamond [x_of $plot $input] [y_of $plot $output] "#000000" \
        "intercept: IIP3 [number $input dBm] dBm, OIP3 [number $output dBm] dBm" 5]
    lappend body [text [expr {[x_of $plot $input] - 8}] [expr {[y_of $plot $output] - 10}] \
        "IIP3 [number $input dBm] dBm, OIP3 [number $output dBm] dBm" { text-anchor="end"}]
    lappend body {*}[legend 360 240 [list \
        [list circle $blue "IF, measured"] \
        [list square $red "IM3, measured"] \
        [list solid $blue "1:1 from the lower level"] \
        [list solid $red "3:1 from the lower level"] \
        [list diamond "#000000" "intercept"]]]
    return [document 640 460 "Two-tone intercept at [dict get $model typical]" $body \
        "Levels are the power of each peak voltage into 50 ohm. [caption $model]"]
}

# Figure 2: gain and IIP3 at each corner against their limits.
proc ::finebias::datasheet::svg_corners {model} {
    set blue "#1f5fa8"
    set red "#c0392b"
    set body {}
    set top 60
    foreach name {gain iip3} title {"gain (dB)" "IIP3 (dBm)"} {
        set row [lsearch -inline -index 1 [lmap item [dict get $model rows] { list $item [dict get $item name] }] $name]
        set row [lindex $row 0]
        set unit [dict get $row unit]
        set points [lmap point [dict get $row points] { expr {[dict size [dict get $point conditions]] ? [continue] : $point} }]
        set values [concat {*}[lmap point $points { dict get $point values }]]
        set bounds [lmap key {min max} { expr {[dict exists $row $key] ? [dict get $row $key] : [continue]} }]
        set low [::tcl::mathfunc::min {*}$values {*}$bounds]
        set high [::tcl::mathfunc::max {*}$values {*}$bounds]
        set pad [expr {max(0.5, 0.08 * ($high - $low))}]
        set y [ticks [expr {$low - $pad}] [expr {$high + $pad}]]
        set categories [lmap point $points { dict get $point corner }]
        set plot [area 85 $top 600 220 {} $y $categories]
        lappend body {*}[axes $plot "corner" $title]
        lappend body [text 85 [expr {$top - 8}] "$name, [limit_text $row] $unit" { font-weight="bold"}]
        foreach bound $bounds {
            set level [y_of $plot $bound]
            lappend body [line 85 $level 685 $level $red { stroke-width="1.5" stroke-dasharray="6 4"}]
            lappend body [text 681 [expr {$level - 5}] "limit [bound $bound] $unit" " text-anchor=\"end\" fill=\"$red\""]
        }
        set index 0
        foreach point $points {
            set value [lindex [dict get $point values] 0]
            lappend body [marker circle [x_of $plot $index] [y_of $plot $value] $blue \
                "[dict get $point corner]: [number $value $unit] $unit"]
            incr index
        }
        set top [expr {$top + 290}]
    }
    lappend body {*}[legend 700 60 [list [list circle $blue "figure at the corner"] [list dashed $red "limit"]]]
    return [document 900 650 "Gain and IIP3 at each corner" $body [caption $model]]
}

# Figure 3: every mismatch sample at each temperature, with mean and spread.
proc ::finebias::datasheet::svg_mismatch {model} {
    set blue "#1f5fa8"
    set red "#c0392b"
    set rows [lmap row [dict get $model rows] {
        expr {[dict get $row kind] eq "statistic" && ![dict get $row stretch] ? $row : [continue]}
    }]
    set body {}
    set left 85
    set legend_entries [list [list ring $blue "sample"] [list solid "#000000" "mean"]]
    foreach row $rows {
        set unit [dict get $row unit]
        set statistic [dict get $row statistic]
        set spread [expr {$statistic eq "3sigma" ? 3 : 1}]
        set found [dict get $row samples_found]
        set values {}
        foreach item $found {
            set mean [dict get $item mean]
            set sigma [dict get $item sigma]
            lappend values {*}[dict get $item values] [expr {$mean - $spread * $sigma}] [expr {$mean + $spread * $sigma}]
            foreach key {min max} {
                if {![dict exists $row $key]} { continue }
                switch -- $statistic {
                    sigma      { lappend values [expr {$mean - [dict get $row $key]}] [expr {$mean + [dict get $row $key]}] }
                    sigma/mean { lappend values [expr {$mean * (1 - [dict get $row $key])}] [expr {$mean * (1 + [dict get $row $key])}] }
                    default    { lappend values [dict get $row $key] }
                }
            }
        }
        set low [::tcl::mathfunc::min {*}$values]
        set high [::tcl::mathfunc::max {*}$values]
        set y [ticks [expr {$low - 0.05 * ($high - $low)}] [expr {$high + 0.05 * ($high - $low)}]]
        set categories [lmap item $found {
            set conditions [dict get $item point conditions]
            expr {[dict exists $conditions temp] ? "[dict get $conditions temp] C" : [dict get $item point corner]}
        }]
        set plot [area $left 55 300 300 {} $y $categories]
        set figure [lindex [split [dict get $row figure] .] 1]
        lappend body {*}[axes $plot "temperature at [join [lsort -unique [lmap item $found { dict get $item point corner }]] {, }]" \
            "[dict get $row name], $figure ($unit)"]
        lappend body [text $left 42 "[dict get $row name], [limit_text $row] $unit" { font-weight="bold"}]
        set right [expr {$left + 300}]
        if {$statistic in {3sigma mean}} {
            foreach key {min max} {
                if {![dict exists $row $key]} { continue }
                set level [y_of $plot [dict get $row $key]]
                lappend body [line $left $level $right $level $red { stroke-width="1.5" stroke-dasharray="6 4"}]
            }
        }
        set index 0
        foreach item $found {
            set centre [x_of $plot $index]
            set place [label [dict get $item point corner] [dict get $item point conditions]]
            set mean [dict get $item mean]
            set sigma [dict get $item sigma]
            set seed 0
            foreach value [dict get $item values] {
                incr seed
                set offset [expr {(($seed - 1) % 9 - 4) * 4.0}]
                lappend body [marker ring [expr {$centre + $offset}] [y_of $plot $value] $blue \
                    "seed $seed at $place: [number $value $unit] $unit" 2.5]
            }
            set lowest [y_of $plot [expr {$mean - $spread * $sigma}]]
            set highest [y_of $plot [expr {$mean + $spread * $sigma}]]
            lappend body [line [expr {$centre + 24}] $lowest [expr {$centre + 24}] $highest "#000000" { stroke-width="1.5"}]
            foreach level [list $lowest $highest] {
                lappend body [line [expr {$centre + 19}] $level [expr {$centre + 29}] $level "#000000" { stroke-width="1.5"}]
            }
            set middle [y_of $plot $mean]
            lappend body "<line x1=\"[px [expr {$centre - 22}]]\" y1=\"[px $middle]\" x2=\"[px [expr {$centre + 22}]]\" y2=\"[px $middle]\" stroke=\"#000000\" stroke-width=\"2\"><title>[escape "$place: mean [number $mean $unit] $unit, sigma [number $sigma $unit] $unit"]</title></line>"
            if {$statistic in {sigma sigma/mean}} {
                foreach key {min max} {
                    if {![dict exists $row $key]} { continue }
                    set limit [dict get $row $key]
                    set reach [expr {$statistic eq "sigma" ? $limit : $limit * abs($mean)}]
                    foreach level [list [expr {$mean - $reach}] [expr {$mean + $reach}]] {
                        lappend body [line [expr {$centre - 26}] [y_of $plot $level] [expr {$centre + 30}] [y_of $plot $level] $red \
                            { stroke-width="1.5" stroke-dasharray="6 4"}]
                    }
                }
            }
            incr index
        }
        set left [expr {$left + 400}]
    }
    lappend legend_entries [list whisker "#000000" "mean +/- sigma, or 3 sigma for a 3 sigma row"]
    lappend legend_entries [list dashed $red "limit, about the mean for a sigma row"]
    lappend body {*}[legend 85 405 $legend_entries]
    set width [expr {max(500, $left - 15)}]
    return [document $width 535 "Monte Carlo spread of the matching rows" $body [caption $model]]
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

proc ::finebias::datasheet::render {model} {
    set files [dict create datasheet.md [markdown $model] \
        figures/intercept_tt.svg [svg_intercept $model] \
        figures/corners.svg [svg_corners $model]]
    foreach row [dict get $model rows] {
        if {[dict get $row kind] eq "statistic" && ![dict get $row stretch]} {
            dict set files figures/mismatch.svg [svg_mismatch $model]
            break
        }
    }
    return $files
}

# Every file under a temporary name first, then all renamed.
proc ::finebias::datasheet::write {out files} {
    set written {}
    try {
        dict for {name content} $files {
            set path [file join $out $name]
            file mkdir [file dirname $path]
            set temporary $path.[pid].tmp
            lappend written $temporary $path
            set channel [open $temporary w]
            try {
                puts -nonewline $channel $content
            } finally {
                close $channel
            }
        }
    } on error {message options} {
        foreach {temporary path} $written { file delete -force $temporary }
        return -options $options $message
    }
    foreach {temporary path} $written {
        file rename -force $temporary $path
    }
    return [lmap {temporary path} $written { set path }]
}

proc ::finebias::datasheet::run {options} {
    set files [render [collect $options]]
    foreach path [write [file normalize [dict get $options out]] $files] {
        puts "datasheet: wrote [shown $path]"
    }
}

# ----------------------------------------------------------------------------
# Check against the committed datasheet
# ----------------------------------------------------------------------------

# Text of a line with each number replaced by #, and the numbers.  A number
# is a whole word, so sky130 or tt_temp_-40 stay text.
proc ::finebias::datasheet::tokens {line} {
    variable number_pattern
    set skeleton ""
    set numbers {}
    set position 0
    foreach range [regexp -all -indices -inline {[A-Za-z0-9_.+-]+} $line] {
        lassign $range first last
        set word [string range $line $first $last]
        set core [string trimright $word .]
        append skeleton [string range $line $position [expr {$first - 1}]]
        if {[regexp $number_pattern $core]} {
            append skeleton "#" [string range $word [string length $core] end]
            lappend numbers $core
        } else {
            append skeleton $word
        }
        set position [expr {$last + 1}]
    }
    append skeleton [string range $line $position end]
    return [list $skeleton $numbers]
}

# One unit in the last printed digit.
proc ::finebias::datasheet::last_digit {number} {
    regexp {^[-+]?[0-9]+(?:\.([0-9]+))?(?:[eE]([-+]?[0-9]+))?$} $number -> fraction exponent
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    return [expr {10.0 ** ($exponent - [string length $fraction])}]
}

proc ::finebias::datasheet::cells {line} {
    if {[string match |* $line]} {
        return [lmap item [split [string range [string trim $line] 1 end-1] |] { string trim $item }]
    }
    return [list $line]
}

# Differences between two texts, line by line, the commit line aside.  A
# figure may move by one unit in its last printed digit (the coarser of the
# two, should the format change).  Any other change of a line's text or of
# the count of lines is a difference of shape, and the comparison stops at
# the first such line.
proc ::finebias::datasheet::compare_lines {committed fresh what} {
    variable commit_prefix
    set sides {}
    foreach text [list $committed $fresh] {
        set kept {}
        set number 0
        foreach line [split $text \n] {
            incr number
            if {![string match "$commit_prefix*" $line]} {
                lappend kept [list $number $line]
            }
        }
        lappend sides $kept
    }
    lassign $sides old new
    set messages {}
    if {[llength $old] != [llength $new]} {
        lappend messages "$what: [llength $old] lines committed against [llength $new] from the run"
    }
    set header {}
    foreach left $old right $new {
        if {$left eq "" || $right eq ""} { break }
        lassign $left number line
        set fresh_line [lindex $right 1]
        if {[lindex [tokens $line] 0] ne [lindex [tokens $fresh_line] 0]} {
            lappend messages "$what line $number: the text differs, committed '$line' against '$fresh_line' from the run"
            break
        }
        if {[regexp {^\|[-| ]+\|$} $fresh_line]} { continue }
        set line_cells [cells $line]
        set fresh_cells [cells $fresh_line]
        foreach item $line_cells fresh_item $fresh_cells column [lrange [concat $header [lrepeat [llength $line_cells] ""]] 0 [llength $line_cells]-1] {
            foreach value [lindex [tokens $item] 1] fresh_value [lindex [tokens $fresh_item] 1] {
                set step [expr {max([last_digit $value], [last_digit $fresh_value])}]
                if {abs([scan $value %g] - [scan $fresh_value %g]) > $step * (1 + 1e-6)} {
                    set where ""
                    if {[llength $line_cells] > 1} {
                        set where " (row [lindex $line_cells 0][expr {$column ne "" ? ", column $column" : ""}])"
                    }
                    lappend messages "$what line $number$where: committed $value, run $fresh_value"
                }
            }
        }
        if {[string match |* $line] && $header eq ""} {
            set header $line_cells
        } elseif {![string match |* $line]} {
            set header {}
        }
    }
    return $messages
}

# The data of a plot lies in its <title> elements.
proc ::finebias::datasheet::titles {text} {
    return [join [lmap {whole title} [regexp -all -inline {<title>([^<]*)</title>} $text] { set title }] \n]
}

proc ::finebias::datasheet::temporary_folder {} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base finebias-datasheet-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Regenerate into a temporary folder and compare with the committed files.
# Returns the differences.
proc ::finebias::datasheet::check {options} {
    set out [file normalize [dict get $options out]]
    set committed [file join $out datasheet.md]
    read_text $committed "committed datasheet"
    if {[dict get $options commit] eq ""} {
        dict set options commit unchecked
    }
    set files [render [collect $options]]
    set folder [temporary_folder]
    set messages {}
    try {
        write $folder $files
        dict for {name content} $files {
            set path [file join $out $name]
            if {![file isfile $path]} {
                lappend messages "[shown $path]: not committed, but the generator writes it"
                continue
            }
            set old [read_text $path "committed file"]
            set new [read_text [file join $folder $name] "regenerated file"]
            if {[file extension $name] eq ".svg"} {
                set old [titles $old]
                set new [titles $new]
            }
            lappend messages {*}[compare_lines $old $new [shown $path]]
        }
        foreach path [glob -nocomplain -directory [file join $out figures] *.svg] {
            if {![dict exists $files figures/[file tail $path]]} {
                lappend messages "[shown $path]: committed, but the generator no longer writes it"
            }
        }
    } finally {
        file delete -force $folder
    }
    return $messages
}
