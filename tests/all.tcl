#!/usr/bin/env tclsh
# ============================================================================
# all.tcl    runs every tests/*.test file and totals the results
# ============================================================================

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
source [file join $here misses.tcl]

set passed 0
set failed 0
set missed {}
set broken {}
set problems {}

if {[catch {
    set misses [read_misses [file join $here misses]]
    lappend problems {*}[check_pending $misses [pending_misses [file join [file dirname $here] signoff pending]]]
} message]} {
    set misses [dict create]
    lappend problems $message
}

# Each file runs in a child process, so that one that exits or crashes is
# counted as a failure rather than ending the run.
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    puts "==== $name"
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
    puts $output
    if {[regexp -line {^[^\n]*:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        set failures {}
        foreach {whole test} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
            lappend failures $test
        }
        lassign [judge_failures $name $failures $misses] file_missed unlisted file_problems
        lappend problems {*}$file_problems
        foreach test $file_missed { lappend missed "$name $test" }
        incr passed $good
        set bad [expr {$bad - [llength $file_missed]}]
        incr failed $bad
        # a skipped case is not a pass
        incr failed $skipped
        if {$status} {
            puts "$name: exit status $status"
            incr failed
        }
        if {$bad || $skipped || $status} { lappend broken $name }
        if {[llength $unlisted] != $bad} {
            lappend problems "$name reports $bad unlisted failures but names [llength $unlisted]"
        }
    } else {
        incr failed
        lappend broken $name
        puts "$name: no tcltest summary (exit status $status)"
    }
}

if {[llength $missed]} {
    puts "listed misses (tests/misses): [join $missed {, }]"
}
foreach problem $problems {
    puts "misses: $problem"
    incr failed
}
if {[llength $broken]} {
    puts "failing files: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
