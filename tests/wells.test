# ============================================================================
# wells.test    drawn well figures against the GDS
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set gds [file join $::project build gds mixer.gds]
set wells [file join $::project build layout wells.spice]

proc well_params {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach {whole key value} [regexp -all -inline {(\w+)=(\S+)} $text] {
        dict set found $key $value
    }
    return $found
}

test wells-1 {wells.spice gives the area and perimeter that KLayout measures in the GDS} -body {
    if {![file exists $gds] || ![file exists $wells]} {
        error "no layout: run make layout first"
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE names no Python with the klayout module"
    }
    lassign [run_program $::env(PYTHON_EXE) [file join $::cases well_geometry.py] $gds mixer] status output
    if {$status} { error "well_geometry.py failed: $output" }
    set measured [split [string trim $output] \n]
    set params [well_params $wells]
    set results [list [llength $measured]]
    foreach line $measured prefix {lop lon} {
        lassign $line area perimeter
        lappend results \
            [expr {abs([dict get $params ${prefix}_well_area] / $area - 1) < 0.01}] \
            [expr {abs([dict get $params ${prefix}_well_perim] / $perimeter - 1) < 0.01}]
    }
    set results
} -result {2 1 1 1 1}

cleanupTests
