# ============================================================================
# fake_ngspice.tcl    stand-in for ngspice that spoils a recorded run
# ============================================================================

# FINEBIAS_FAKE names the fault and FINEBIAS_RECORDED the folder of a good
# run of the same deck.  Every call leaves a file called, so that a test can
# tell whether ngspice was started at all.

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replace one field of one row of a wrdata file.
proc spoil {name row column change} {
    set lines [split [string trimright [read_text $name] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    lset fields $column [{*}$change [lindex $fields $column]]
    lset lines $row [join $fields " "]
    write_text $name [join $lines \n]\n
}

proc scale {factor value} { return [format %.15e [expr {$value * $factor}]] }
proc shift {offset value} { return [format %.15e [expr {$value + $offset}]] }
proc word {text value} { return $text }

set folder [file normalize $env(FINEBIAS_RECORDED)]
write_text [file join $env(FINEBIAS_CALLED) called] "[pwd]\n"

switch -- $env(FINEBIAS_FAKE) {
    fail {
        puts "Error: fake run stopped"
        exit 1
    }
    garbage {
        puts "%%% \x01\x02 no such output"
        foreach name {sweep.dat capacitance.dat} {
            write_text $name "garbage 12 frames lost\n\x03\n"
        }
        puts "finebias: sweeps complete"
        exit 0
    }
}

foreach name {sweep.dat capacitance.dat} {
    file copy -force [file join $folder $name] $name
}
set log [read_text [file join $folder ngspice.log]]
if {$env(FINEBIAS_FAKE) eq "no_end"} {
    regsub -all -line {^finebias: sweeps complete$} $log "" log
}

# Passive lines of the log.  A fault that finds no line stops, so that a
# changed log cannot pass as the good run.
set passive_faults {
    no_passive       {{^rl_ohms = [^\n]*\n}          {}}
    twice_passive    {{^(rl_ohms = [^\n]*\n)}        {\1\1}}
    bad_passive      {{^rl_ohms = [^\n]*$}           {rl_ohms = nan}}
    negative_passive {{^cin_farads = ([^\n]*)$}      {cin_farads = -\1}}
}
if {[dict exists $passive_faults $env(FINEBIAS_FAKE)]} {
    lassign [dict get $passive_faults $env(FINEBIAS_FAKE)] pattern replacement
    if {![regsub -line $pattern $log $replacement log]} {
        puts "fake ngspice: the recorded log has no line for $env(FINEBIAS_FAKE)"
        exit 2
    }
}
puts -nonewline $log

switch -- $env(FINEBIAS_FAKE) {
    good - no_end {}
    no_passive - twice_passive - bad_passive - negative_passive {}
    truncated {
        set lines [split [string trimright [read_text sweep.dat] \n] \n]
        write_text sweep.dat [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]\n
    }
    no_sweep {
        file delete sweep.dat
    }
    nan_current {
        spoil sweep.dat 100 3 {word nan}
    }
    infinite_current {
        spoil sweep.dat 100 3 {word -inf}
    }
    short_row {
        set lines [split [string trimright [read_text sweep.dat] \n] \n]
        lset lines 100 [lrange [lindex $lines 100] 0 2]
        write_text sweep.dat [join $lines \n]\n
    }
    current_value {
        spoil sweep.dat 100 3 [list word $env(FINEBIAS_AMOUNT)]
    }
    vgs_off {
        spoil sweep.dat 100 0 [list shift $env(FINEBIAS_AMOUNT)]
    }
    current_off {
        spoil capacitance.dat 0 3 [list scale [expr {1 + $env(FINEBIAS_AMOUNT)}]]
    }
    default {
        puts "fake ngspice: no fault $env(FINEBIAS_FAKE)"
        exit 2
    }
}
