#!/usr/bin/env tclsh
# ============================================================================
# all.tcl    runs every tests/*.test file and totals the results
# ============================================================================

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# Each file runs in a child process, so that one that exits or crashes is
# counted as a failure rather than ending the run.
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    puts "==== $name"
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
    puts $output
    if {[regexp -line {^[^\n]*:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        incr passed $good
        incr failed $bad
        # a skipped case is not a pass
        incr failed $skipped
        if {$bad || $skipped || $status} { lappend broken $name }
    } else {
        incr failed
        lappend broken $name
        puts "$name: no tcltest summary (exit status $status)"
    }
}

if {[llength $broken]} {
    puts "failing files: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
