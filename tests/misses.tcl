# ============================================================================
# misses.tcl    listed misses of the unit tests
# ============================================================================

# tests/misses holds one line a miss: NAME FILE TEST, where NAME is the key
# finebias:miss:NAME on signoff/pending and TEST a case of tests/FILE that
# fails and stays in.

proc ::read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\w+)\s+([\w.]+\.test)\s+([\w.-]+)$} $line -> name file test]} {
            error "[file tail $path] line $number: '$line' is not NAME FILE TEST"
        }
        if {[dict exists $misses $file,$test]} {
            error "[file tail $path] line $number: $file $test is listed twice"
        }
        dict set misses $file,$test $name
    }
    return $misses
}

# NAMEs of the finebias:miss rows of a pending list.
proc ::pending_misses {path} {
    if {![file readable $path]} {
        error "no pending list [file tail $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {whole name} [regexp -all -inline -line {^finebias:miss:(\w+)\s} $text] {
        lappend names $name
    }
    return $names
}

# Judge one file's failed cases against the list.  Returns {misses failures
# problems}: listed cases that failed, unlisted ones that failed, and listed
# cases of this file that passed.
proc ::judge_failures {file failed misses} {
    set missed {}
    set unlisted {}
    foreach test $failed {
        if {[dict exists $misses $file,$test]} {
            lappend missed $test
        } else {
            lappend unlisted $test
        }
    }
    set problems {}
    dict for {key name} $misses {
        lassign [split $key ,] listed_file test
        if {$listed_file eq $file && $test ni $failed} {
            lappend problems "$file $test is listed as miss $name but passed"
        }
    }
    return [list $missed $unlisted $problems]
}

# Every listed miss has its pending row and every row its listed case.
proc ::check_pending {misses pending} {
    set problems {}
    set listed [lsort -unique [dict values $misses]]
    foreach name $listed {
        if {$name ni $pending} {
            lappend problems "miss $name has no row finebias:miss:$name on signoff/pending"
        }
    }
    foreach name $pending {
        if {$name ni $listed} {
            lappend problems "signoff/pending row finebias:miss:$name has no case in tests/misses"
        }
    }
    return $problems
}
