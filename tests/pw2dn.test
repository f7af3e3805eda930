# ============================================================================
# pw2dn.test    bench well junction against the kit's diode model
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch pw2dn]
set ::env(OMP_NUM_THREADS) 1
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# Capacitance at 1 GHz and DC current of both junctions at each bias, as
# lists {bias kit_farads bench_farads kit_amps bench_amps}.
proc compare_junctions {folder library process temperature} {
    set biases {-1.4 -1.0 -0.6 0.0 0.3}
    set lines [list "* well junction comparison" \
        ".lib $library $process" \
        ".include [file join $::project benches pw2dn.spice]" \
        ".temp $temperature"]
    set index 0
    foreach bias $biases {
        incr index
        lappend lines "VK$index k$index 0 dc $bias ac 1" \
            "XK$index k$index 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=221.35 perim=59.7" \
            "VB$index b$index 0 dc $bias ac 1" \
            "XB$index b$index 0 pw2dn_junction area=221.35 perim=59.7"
    }
    lappend lines ".control" "op"
    for {set n 1} {$n <= $index} {incr n} {
        lappend lines "print i(vk$n) i(vb$n)"
    }
    lappend lines "ac lin 1 1e9 1e9"
    for {set n 1} {$n <= $index} {incr n} {
        lappend lines "print imag(i(vk$n))/(2*pi*1e9) imag(i(vb$n))/(2*pi*1e9)"
    }
    lappend lines ".endc" ".end"
    set deck [file join $folder junction_$process$temperature.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    lassign [run_program ngspice -b $deck] status output
    if {$status} { error "ngspice failed on $deck" }
    set kit_amps {}
    set bench_amps {}
    foreach {whole value} [regexp -all -inline -line {^i\(vk\d+\) = (\S+)$} $output] { lappend kit_amps $value }
    foreach {whole value} [regexp -all -inline -line {^i\(vb\d+\) = (\S+)$} $output] { lappend bench_amps $value }
    set kit_farads {}
    set bench_farads {}
    foreach {whole value} [regexp -all -inline -line {^imag\(i\(vk\d+\)\)/\(2\*pi\*1e9\) = (\S+)$} $output] { lappend kit_farads $value }
    foreach {whole value} [regexp -all -inline -line {^imag\(i\(vb\d+\)\)/\(2\*pi\*1e9\) = (\S+)$} $output] { lappend bench_farads $value }
    if {[llength $kit_farads] != [llength $biases] || [llength $bench_farads] != [llength $biases] ||
        [llength $kit_amps] != [llength $biases] || [llength $bench_amps] != [llength $biases]} {
        error "ngspice printed too few values for $process $temperature"
    }
    set rows {}
    foreach bias $biases kf $kit_farads bf $bench_farads ka $kit_amps ba $bench_amps {
        lappend rows [list $bias $kf $bf $ka $ba]
    }
    return $rows
}

# Largest relative difference of the capacitances, and the largest reverse
# current of the bench junction.
proc worst_differences {rows} {
    set farads 0.0
    set leakage 0.0
    foreach row $rows {
        lassign $row bias kf bf ka ba
        set farads [expr {max($farads, abs($bf - $kf) / abs($kf))}]
        if {$bias < 0} {
            set leakage [expr {max($leakage, abs($ba))}]
        }
    }
    return [list $farads $leakage]
}

foreach {process temperature} {tt 27 ss -40 ff 85} {
    test pw2dn-$process$temperature "bench junction has the kit's capacitance at $process, $temperature C" -body {
        set rows [compare_junctions $folder $library $process $temperature]
        lassign [worst_differences $rows] farads leakage
        list [expr {$farads < 1e-4}] [expr {$leakage < 1e-11}]
    } -result {1 1}
}

# The kit's series conductance leaves its DC current unresolved: ngspice
# gives whole powers of two of microamperes where picoamperes are right.
# When a kit release mends this, the benches can go back to the kit's model.
test pw2dn-kit {the kit's model still gives a reverse current above a microampere} -body {
    set rows [compare_junctions $folder $library tt 27]
    set worst 0.0
    foreach row $rows {
        lassign $row bias kf bf ka ba
        if {$bias < 0} { set worst [expr {max($worst, abs($ka))}] }
    }
    expr {$worst > 1e-6}
} -result 1

test pw2dn-scale {capacitance at 0 V is the kit's 0.38 fF/um^2 and 0.37 fF/um at tt} -body {
    set rows [compare_junctions $folder $library tt 27]
    set zero [lindex [lsearch -index 0 -inline -exact $rows 0.0] 2]
    set hand [expr {221.35 * 0.3824e-15 + 59.7 * 0.3743e-15}]
    expr {abs(abs($zero) / $hand - 1) < 0.05}
} -result 1

file delete -force $folder
cleanupTests
