#!/usr/bin/env tclsh
# ============================================================================
# model_speed.tcl    twotone time of the model against the RC block
# ============================================================================

# tclsh studies/model_speed.tcl RUN_FOLDER writes two decks from a twotone
# run folder, one with the extracted block alone and one with the model
# alone, runs each with ngspice on one thread, and prints both times and
# their ratio.

proc fail {message} {
    puts -nonewline stderr "model_speed: $message\n"
    exit 1
}

set folder [file normalize [lindex $argv 0]]
if {[llength $argv] != 1 || ![file readable [file join $folder run.sp]]} {
    fail "usage: model_speed.tcl TWOTONE_RUN_FOLDER (with its run.sp)"
}
# The sign-off's start-up file, which loads the model and the kit's
# behaviour, lies in the spice folder of the run's output.
set init [file normalize [file join $folder .. .. .. spice]]
if {![file readable [file join $init .spiceinit]]} {
    fail "no [file join $init .spiceinit] beside the run folder"
}
set channel [open [file join $folder run.sp] r]
set lines [split [read $channel] \n]
close $channel

# Element names of the block's own bench and of the model's copy
set block_only {^(xdut|vsupply|vground|iref|cifp|cifn|xwellp|xwelln|vlop|vlon|rlop|rlon|clop|clon|brf|rrf|crf|rrfdc|iprobe\w*)\M}
set model_only {^(nview|\w+_v)\M}

proc deck {lines keep_block keep_model} {
    set out {}
    set control 0
    foreach line $lines {
        set lower [string tolower [string trim $line]]
        if {$lower eq ".control"} { set control 1 }
        if {$lower eq ".endc"} { set control 0 }
        if {!$control} {
            if {!$keep_block && [regexp $::block_only $lower]} { continue }
            if {!$keep_model && [regexp $::model_only $lower]} { continue }
            lappend out $line
            continue
        }
        # control lines: the probes and windows of what is left
        if {!$keep_block && [regexp {^(alter iprobe|ac |op$|wrdata (probe_|window))} $lower]} { continue }
        if {!$keep_model && [regexp {^wrdata (model_|supply_)} $lower]} { continue }
        if {!$keep_block && [regexp {^wrdata supply_} $lower]} { continue }
        if {[string match "linearize *" $lower]} {
            set vectors {}
            foreach vector [lrange [split $lower " "] 1 end] {
                set model [regexp {(_v\)|_v#branch)$} $vector]
                if {($model && $keep_model) || (!$model && $keep_block)} { lappend vectors $vector }
            }
            set line "linearize [join $vectors { }]"
        }
        lappend out $line
    }
    return [join $out \n]
}

set times {}
foreach {name keep_block keep_model} {block 1 0 model 0 1} {
    set run [file join $folder speed_$name]
    file mkdir $run
    file copy -force [file join $folder cells.spice] [file join $run cells.spice]
    set channel [open [file join $run run.sp] w]
    puts $channel [deck $lines $keep_block $keep_model]
    close $channel
    set start [clock milliseconds]
    if {[catch {exec sh -c "cd '$run' && SPICE_USERINIT_DIR='$init' OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1"} message]} {
        fail "ngspice failed on the $name deck, see [file join $run run.log]"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open [file join $run run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {(?i)^.*\m(error|fatal)\M.*$} $log line]} {
        fail "ngspice on the $name deck: [string trim $line]"
    }
    dict set times $name $seconds
    puts [format "%s alone: %.1f s" $name $seconds]
}
puts [format "speed-up of the model over the reduced RC block: %.1f" [expr {[dict get $times block] / [dict get $times model]}]]
