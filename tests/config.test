# ============================================================================
# config.test    sign-off configuration against the review's findings
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Parasitics asked for each listed cell, from [library] and [[cell]] tables.
proc parasitics {text} {
    set found [dict create]
    set default c
    set section ""
    set cell ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> section]} {
            set cell ""
            continue
        }
        if {[regexp {^parasitics\s*=\s*"(\w+)"} $line -> value]} {
            if {$section eq "library"} { set default $value }
            if {$section eq "cell" && $cell ne ""} { dict set found $cell $value }
        }
        if {$section eq "cell" && [regexp {^name\s*=\s*"(\w+)"} $line -> cell]} { continue }
        if {$section eq "library" && [regexp {^cells\s*=\s*\[(.*)\]} $line -> list]} {
            set cells [regexp -all -inline {\w+} $list]
        }
    }
    set result {}
    foreach name $cells {
        lappend result $name [expr {[dict exists $found $name] ? [dict get $found $name] : $default}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Wire resistance
# ----------------------------------------------------------------------------
# The LO reaches each p-well through its tap ring, and the sources return
# through long wires, so a C-only extraction overstates the gain (RV-2).
# This case fails until the matching layout signs off with "rc".

test config-1 {both cells are extracted with wire resistance} -body {
    parasitics [read_text [file join $::project signoff mixer.toml]]
} -result {mixer_bias rc mixer rc}

test config-2 {the reader sees a cell's own setting over the library's} -body {
    parasitics "\[library\]\ncells = \[\"a\", \"b\"\]\nparasitics = \"c\"\n\[\[cell\]\]\nname = \"b\"\nparasitics = \"rc\"\n"
} -result {a c b rc}

cleanupTests
