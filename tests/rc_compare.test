# ============================================================================
# rc_compare.test    reduced against full RC netlist figures
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch rc_compare]
set script [file join $::project studies rc_compare.tcl]

proc run_text {name lines} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc line {corner gain iip3} {
    return "twotone $corner vdd=1.0: gain_db=$gain, iip3_dbm=$iip3, if_slope=0.98, im3_slope=3.05"
}

proc compare {full reduced args} {
    run_program [info nameofexecutable] $::script $full $reduced {*}$args
}

set full [run_text full.txt [list [line tt 13.60 -0.40] [line ss_hot 12.00 -1.00] "row gain, met: 13.6 dB"]]

test rc-compare-1 {a gain change just inside 0.1 dB holds and just past it misses} -body {
    set results {}
    foreach gain {13.699 13.701} {
        set reduced [run_text reduced-$gain.txt [list [line tt $gain -0.40] [line ss_hot 12.00 -1.00]]]
        lappend results [lindex [compare $full $reduced tt ss_hot] 0]
    }
    set results
} -result {0 1}

test rc-compare-2 {an IM3 change just inside 0.5 dB holds and just past it misses} -body {
    # gain steady, IIP3 up 0.249 and 0.251 dB: IM3 down 0.498 and 0.502 dB
    set results {}
    foreach iip3 {-0.151 -0.149} {
        set reduced [run_text reduced-im3-$iip3.txt [list [line tt 13.60 $iip3] [line ss_hot 12.00 -1.00]]]
        lappend results [lindex [compare $full $reduced tt ss_hot] 0]
    }
    set results
} -result {0 1}

test rc-compare-3 {the larger gain change is named in both corner orders} -body {
    set reduced [run_text reduced-order.txt [list [line tt 13.62 -0.40] [line ss_hot 12.05 -1.00]]]
    set results {}
    foreach order {{tt ss_hot} {ss_hot tt}} {
        lassign [compare $full $reduced {*}$order] status output
        regexp {largest gain change at (\S+)} $output -> corner
        lappend results $status $corner
    }
    set results
} -result {0 ss_hot 0 ss_hot}

test rc-compare-4 {a corner missing from one run fails} -body {
    set reduced [run_text reduced-short.txt [list [line tt 13.60 -0.40]]]
    lassign [compare $full $reduced tt ss_hot] status output
    list $status [string match "*reduced run has no twotone line for ss_hot*" $output]
} -result {1 1}

test rc-compare-5 {a garbled figure, a missing file and no corners fail} -body {
    set garbled [run_text garbled.txt [list [line tt 13.6x -0.40] [line ss_hot 12.00 -1.00]]]
    set results {}
    foreach arguments [list [list $full $garbled tt] [list $full [file join $folder none.txt] tt] [list $full $full]] {
        lappend results [lindex [compare {*}$arguments] 0]
    }
    set results
} -result {1 1 1}

file delete -force $folder
cleanupTests
