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

    # Cross-quad: M1's wells (LOP) at the upper left and lower right
    set totals [dict create lop {0 0} lon {0 0}]
    foreach line $measured {
        lassign $line area perimeter left bottom
        set net [expr {($left < 0) == ($bottom > 0) ? "lop" : "lon"}]
        lassign [dict get $totals $net] a p
        dict set totals $net [list [expr {$a + $area}] [expr {$p + $perimeter}]]
    }
    set results [list [llength $measured]]
    foreach prefix {lop lon} {
        lassign [dict get $totals $prefix] area perimeter
        lappend results \
            [expr {abs([dict get $params ${prefix}_well_area] / $area - 1) < 0.01}] \
            [expr {abs([dict get $params ${prefix}_well_perim] / $perimeter - 1) < 0.01}]
    }
    set results
} -result {4 1 1 1 1}

cleanupTests
