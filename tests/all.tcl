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
# counted as a failure rather than ending the run.  FINEBIAS_TEST_JOBS files
# run at once (2 unless set), and their reports are printed in name order.
set jobs 2
if {[info exists ::env(FINEBIAS_TEST_JOBS)]} {
    set jobs $::env(FINEBIAS_TEST_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "FINEBIAS_TEST_JOBS is '$jobs', not a whole number of 1 or more"
        exit 1
    }
}
set paths [lsort [glob -nocomplain -directory $here *.test]]
set waiting $paths
set running 0
array set reports {}

proc start_next {} {
    global waiting running jobs argv
    while {$running < $jobs && [llength $waiting]} {
        set path [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set channel [open "|[list [info nameofexecutable] $path {*}$argv 2>@1]" r]
        fconfigure $channel -blocking 0
        set ::buffers($channel) ""
        fileevent $channel readable [list read_report $channel $path]
        incr running
    }
}

proc read_report {channel path} {
    global running
    append ::buffers($channel) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set ::reports($path) [list $status [string trimright $::buffers($channel) \n]]
    unset ::buffers($channel)
    incr running -1
    start_next
    if {!$running && ![llength $::waiting]} { set ::finished 1 }
}

if {[llength $paths]} {
    start_next
    vwait ::finished
}

foreach path $paths {
    set name [file tail $path]
    puts "==== $name"
    lassign $reports($path) status output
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
