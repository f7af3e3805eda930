# ============================================================================
# limits.tcl    corners of the locked specification
# ============================================================================

namespace eval ::finebias::limits {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# [[corner]] blocks of the limits file, each as its text.  The file is TOML,
# but only the flat corner keys are read, so a small reader does.
proc ::finebias::limits::blocks {path} {
    if {![file readable $path]} {
        error "[shown $path]: no such limits file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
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
    error "no corner $name in [shown $path]"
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
