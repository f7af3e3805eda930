# ============================================================================
# limits.tcl    corners of the locked specification
# ============================================================================

namespace eval ::finebias::limits {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The model card interpolates each process over temperature, so it needs
    # every process at 27 C as well as at the specification's -40 and 85 C.
    # These corners are the project's own: each takes the conditions of the
    # specification's corner named in room_like, in its own process.
    variable model_corners {ss_room ss ff_room ff sf_room sf fs_room fs}
    variable room_like     tt
}

# [[corner]] or [[spec]] blocks of a limits or configuration file, each as
# its text.  The file is TOML, but only flat keys are read, so a small
# reader does.
proc ::finebias::limits::blocks {path {kind corner}} {
    if {![file readable $path]} {
        error "[shown $path]: no such limits file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end] {
        # a block ends at the next table header
        regsub -line {^\[.*} $block \x02 block
        lappend found [lindex [split $block \x02] 0]
    }
    return $found
}

proc ::finebias::limits::default_path {} {
    variable root
    return [file join $root signoff mixer.limits.toml]
}

proc ::finebias::limits::model_corners {} {
    variable model_corners
    return [dict keys $model_corners]
}

proc ::finebias::limits::corners {{path ""}} {
    if {$path eq ""} { set path [default_path] }
    set names {}
    foreach block [blocks $path] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"\s*$} $block -> name]} {
            error "[shown $path]: a corner has no name"
        }
        lappend names $name
    }
    return $names
}

# Process, supply, temperature and parameters of one corner.
proc ::finebias::limits::corner {name {path ""}} {
    if {$path eq ""} { set path [default_path] }
    foreach block [blocks $path] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"\s*$} $block -> found] || $found ne $name} {
            continue
        }
        set conditions [dict create]
        foreach key {process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $block -> value]} {
                error "corner $name has no $key"
            }
            dict set conditions $key $value
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $conditions $key]]} {
                error "corner $name: $key is '[dict get $conditions $key]', not a number"
            }
        }
        if {![regexp -line {^params\s*=\s*\{(.*)\}\s*$} $block -> pairs]} {
            error "corner $name has no params"
        }
        set params [dict create]
        foreach pair [split $pairs ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value]} {
                error "corner $name: cannot read '$pair'"
            }
            dict set params $key $value
        }
        dict set conditions params $params
        return $conditions
    }
    variable model_corners
    variable room_like
    if {[dict exists $model_corners $name]} {
        set conditions [corner $room_like $path]
        dict set conditions process [dict get $model_corners $name]
        return $conditions
    }
    error "no corner $name in [shown $path]"
}

# The corner whose coefficient table serves a run of a process at a
# temperature: the specification's corner or model corner of that process
# at that temperature, else the one of that process nearest to it.  The
# resistors, capacitors and supply of the run play no part.
proc ::finebias::limits::table_corner {process temp {path ""}} {
    if {![string is double -strict $temp]} {
        error "temperature '$temp' is not a number"
    }
    set best ""
    foreach name [concat [corners $path] [model_corners]] {
        set conditions [corner $name $path]
        if {[dict get $conditions process] ne $process} { continue }
        set distance [expr {abs([dict get $conditions temp] - $temp)}]
        if {$best eq "" || $distance < $nearest} {
            set best $name
            set nearest $distance
        }
    }
    if {$best eq ""} {
        error "no corner of process '$process' has a coefficient table"
    }
    return $best
}

# Bounds of one [[spec]] row as a dict with min, max or both.  A row that is
# missing, appears twice, or has no number for its bound fails.
proc ::finebias::limits::spec {name path} {
    set found {}
    foreach block [blocks $path spec] {
        if {[regexp -line {^name\s*=\s*"([^"]+)"\s*$} $block -> row] && $row eq $name} {
            lappend found $block
        }
    }
    if {[llength $found] != 1} {
        error "[shown $path] has [llength $found] rows named $name, not one"
    }
    set bounds [dict create]
    foreach key {min max} {
        if {[regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" [lindex $found 0] -> value]} {
            if {![string is double -strict $value]} {
                error "[shown $path]: row $name has $key = $value, not a number"
            }
            dict set bounds $key $value
        }
    }
    if {![dict size $bounds]} {
        error "[shown $path]: row $name has no min or max"
    }
    return $bounds
}

proc ::finebias::limits::shown {path} {
    variable root
    set parts [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

# ----------------------------------------------------------------------------
# Values that follow the deck's corner
# ----------------------------------------------------------------------------
# A deck cannot know the name of its corner.  ngspice evaluates each value
# from the simulation temperature and the kit's threshold switch of
# nfet_01v8, whose value names the process corner that the kit was loaded
# at, so one file of parameters follows the deck's corner.

namespace eval ::finebias::limits {
    variable switch sw_vth0_sky130_fd_pr__nfet_01v8
    variable shifts {sf -0.027 ff -0.015 tt 0.0 ss 0.015 fs 0.027}
}

proc ::finebias::limits::band {temp} {
    return [expr {$temp < 0 ? "cold" : $temp > 50 ? "hot" : "typical"}]
}

# The values of every corner, each read by the command prefix reader from
# the corner's name, as a dict process -> band -> values.
proc ::finebias::limits::corner_sets {reader {path ""}} {
    set sets [dict create]
    foreach corner [corners $path] {
        set conditions [corner $corner $path]
        set process [dict get $conditions process]
        set temp [dict get $conditions temp]
        set band [band $temp]
        if {[dict exists $sets $process $band]} {
            error "corners of process $process at $temp C and another temperature of the same band"
        }
        dict set sets $process $band [{*}$reader $corner]
    }
    return $sets
}

# .param lines that give PREFIX_NAME the value of NAME at the deck's
# corner.  A process and temperature that no corner covers gets missing.
proc ::finebias::limits::corner_params {sets names prefix missing} {
    variable switch
    variable shifts
    set lines [list ".param ${prefix}_shift = \{$switch\}"]
    foreach name $names {
        set bands {}
        foreach band {cold typical hot} {
            set choice ""
            foreach {process shift} $shifts {
                set one [expr {[dict exists $sets $process $band] ? [format %.10g [dict get $sets $process $band $name]] : $missing}]
                if {$choice eq ""} {
                    set choice $one
                } else {
                    set choice "${prefix}_shift > [format %.4f [expr {$shift - 0.006}]] ? $one : $choice"
                }
            }
            dict set bands $band $choice
        }
        lappend lines ".param ${prefix}_$name = \{temper < 0 ? ([dict get $bands cold]) : temper > 50 ? ([dict get $bands hot]) : ([dict get $bands typical])\}"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Values interpolated in temperature
# ----------------------------------------------------------------------------
# The model card holds every process at the same temperatures, read from
# the corners of the limits and the model corners, and interpolates each
# value linearly between them.  The process is picked from the kit's switch
# on the model card itself, so that a kit without the switch fails there
# once.

# The values of every corner and model corner as a dict process -> list of
# {temp values}, in rising temperature.  Every process must have the same
# temperatures, at least two.
proc ::finebias::limits::temperature_sets {reader {path ""}} {
    variable shifts
    set sets [dict create]
    foreach corner [concat [corners $path] [model_corners]] {
        set conditions [corner $corner $path]
        set process [dict get $conditions process]
        set temp [dict get $conditions temp]
        if {![dict exists $shifts $process]} {
            error "corner $corner: process $process has no threshold shift"
        }
        if {[dict exists $sets $process $temp]} {
            error "two corners of process $process at $temp C"
        }
        dict set sets $process $temp [{*}$reader $corner]
    }
    set ordered [dict create]
    set temps {}
    foreach {process shift} $shifts {
        if {![dict exists $sets $process]} {
            error "no corner of process $process"
        }
        set found [lsort -real [dict keys [dict get $sets $process]]]
        if {$temps eq {}} {
            set temps $found
        } elseif {$found ne $temps} {
            error "process $process has corners at [join $found {, }] C, process [lindex [dict keys $ordered] 0] at [join $temps {, }] C"
        }
        dict set ordered $process [lmap temp $found {list $temp [dict get $sets $process $temp]}]
    }
    if {[llength $temps] < 2} {
        error "the corners give one temperature, [lindex $temps 0] C, and nothing to interpolate"
    }
    return $ordered
}

proc ::finebias::limits::temperature_range {sets} {
    set points [lindex [dict values $sets] 0]
    return [list [lindex $points 0 0] [lindex $points end 0]]
}

# The expression of one value against the deck's temperature, held at the
# end values outside the range.  Each piece weights its two ends, so that
# the value at a table's temperature is that table's exactly.
proc ::finebias::limits::interpolation {points name} {
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    set clamped "min(max(temper, [number $low]), [number $high])"
    set expression ""
    for {set index [expr {[llength $points] - 2}]} {$index >= 0} {incr index -1} {
        lassign [lindex $points $index] start first
        lassign [lindex $points $index+1] end second
        set span [number [expr {$end - $start}]]
        set piece "[number [dict get $first $name]] * (([number $end] - $clamped) / $span)\
            + [number [dict get $second $name]] * (($clamped - [number $start]) / $span)"
        set expression [expr {$expression eq "" ? $piece : "temper < [number $end] ? $piece : $expression"}]
    }
    return $expression
}

# Numbers in parentheses, so that a negative one cannot meet an operator.
proc ::finebias::limits::number {value} {
    return "([format %.10g $value])"
}

# The value at the start (side 0) or the end (side 1) of the piece of the
# tables that holds the deck's temperature, and the end's weight in it.
proc ::finebias::limits::piece_value {points name side} {
    set expression ""
    for {set index [expr {[llength $points] - 2}]} {$index >= 0} {incr index -1} {
        set value [number [dict get [lindex $points $index+$side 1] $name]]
        set end [lindex $points $index+1 0]
        set expression [expr {$expression eq "" ? $value : "temper < [number $end] ? $value : $expression"}]
    }
    return $expression
}

proc ::finebias::limits::piece_weight {points} {
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    set clamped "min(max(temper, [number $low]), [number $high])"
    set expression ""
    for {set index [expr {[llength $points] - 2}]} {$index >= 0} {incr index -1} {
        set start [lindex $points $index 0]
        set end [lindex $points $index+1 0]
        set piece "($clamped - [number $start]) / [number [expr {$end - $start}]]"
        set expression [expr {$expression eq "" ? $piece : "temper < [number $end] ? $piece : $expression"}]
    }
    return $expression
}

# .param lines PREFIX_PROCESS_NAME for every process and name, the .func
# PREFIX_process that picks a process's value from the kit's switch, and the
# .model parameters NAME={PREFIX_process(...)} that use it.  The names in
# linear are interpolated; each name in blended gives the value at the start
# of the deck's piece of the tables and NAME_next the value at its end, and
# blend the end's weight.
proc ::finebias::limits::interpolated_params {sets linear blended prefix} {
    variable switch
    variable shifts
    set lines {}
    foreach {process shift} $shifts {
        set points [dict get $sets $process]
        foreach name $linear {
            lappend lines ".param ${prefix}_${process}_$name = \{[interpolation $points $name]\}"
        }
        foreach name $blended {
            lappend lines ".param ${prefix}_${process}_$name = \{[piece_value $points $name 0]\}"
            lappend lines ".param ${prefix}_${process}_${name}_next = \{[piece_value $points $name 1]\}"
        }
    }
    lappend lines ".param ${prefix}_blend = \{[piece_weight [lindex [dict values $sets] 0]]\}"
    set choice ""
    set arguments {}
    foreach {process shift} $shifts {
        lappend arguments value_$process
        if {$choice eq ""} {
            set choice value_$process
        } else {
            set choice "$switch > [format %.4f [expr {$shift - 0.006}]] ? value_$process : $choice"
        }
    }
    lappend lines ".func ${prefix}_process([join $arguments {, }]) \{$choice\}"
    set model {}
    set names $linear
    foreach name $blended {
        lappend names $name ${name}_next
    }
    foreach name $names {
        set values [lmap {process shift} $shifts {string cat ${prefix}_${process}_$name}]
        lappend model "$name=\{${prefix}_process([join $values {, }])\}"
    }
    lappend model "blend=\{${prefix}_blend\}"
    return [list $lines $model]
}
