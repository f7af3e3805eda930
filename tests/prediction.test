# ============================================================================
# prediction.test    inputs of the twotone Volterra prediction
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project benches fft_lib.tcl]
source [file join $::project benches prediction.tcl]

set folder [scratch prediction]

# ----------------------------------------------------------------------------
# Sign-off conditions
# ----------------------------------------------------------------------------

# The tt corner of signoff/mixer.limits.toml as the sign-off exports it.
set signoff {
    SIGNOFF_CORNER  tt
    SIGNOFF_PROCESS tt
    SIGNOFF_VDD     1.0
    SIGNOFF_TEMP    27
    SIGNOFF_LO_DBM  -6.0
    SIGNOFF_RF_DBM  -30.0
    SIGNOFF_F_LO    1.39e9
    SIGNOFF_F_RF    1.4e9
    SIGNOFF_F_STEP  1.0e6
    SIGNOFF_IREF    10.0e-6
    SIGNOFF_C_IF    1.0e-12
}

# Run conditions with the sign-off variables replaced by changes and those
# in removed unset.  The caller's SIGNOFF_* variables are put back after.
proc conditions_with {changes {removed {}}} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    try {
        array set ::env [dict merge $::signoff $changes]
        foreach name $removed { unset ::env($name) }
        list [catch {::prediction::conditions} result] $result
    } finally {
        foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
        array set ::env $saved
    }
}

set outside [array get env SIGNOFF_*]

test prediction-1 {every variable set gives the corner, process, supply, temperature and seven parameters} -body {
    lassign [conditions_with {}] status found
    list $status [lsort [dict keys $found]] [dict get $found corner] [dict get $found process] [dict get $found vdd] \
        [dict get $found temp] [dict get $found params]
} -result {0 {corner params process temp vdd} tt tt 1.0 27 {lo_dbm -6.0 rf_dbm -30.0 f_lo 1.39e9 f_rf 1.4e9 f_step 1.0e6 iref 10.0e-6 c_if 1.0e-12}}

test prediction-2 {each variable unset fails naming it} -body {
    set results {}
    foreach name [dict keys $signoff] {
        lappend results [conditions_with {} $name]
    }
    join $results \n
} -result [join {
    {1 {SIGNOFF_CORNER is not set}}
    {1 {SIGNOFF_PROCESS is not set}}
    {1 {SIGNOFF_VDD is not set}}
    {1 {SIGNOFF_TEMP is not set}}
    {1 {SIGNOFF_LO_DBM is not set to a number}}
    {1 {SIGNOFF_RF_DBM is not set to a number}}
    {1 {SIGNOFF_F_LO is not set to a number}}
    {1 {SIGNOFF_F_RF is not set to a number}}
    {1 {SIGNOFF_F_STEP is not set to a number}}
    {1 {SIGNOFF_IREF is not set to a number}}
    {1 {SIGNOFF_C_IF is not set to a number}}
} \n]

test prediction-3 {an empty corner, supply or parameter fails naming it} -body {
    list [conditions_with {SIGNOFF_CORNER {}}] [conditions_with {SIGNOFF_VDD {}}] \
        [conditions_with {SIGNOFF_F_RF {}}]
} -result {{1 {SIGNOFF_CORNER is not set}} {1 {SIGNOFF_VDD is not set}} {1 {SIGNOFF_F_RF is not set to a number}}}

test prediction-4 {a supply or parameter that is not a number fails naming it} -body {
    set results {}
    foreach {name value} {
        SIGNOFF_VDD     high
        SIGNOFF_LO_DBM  -6dBm
        SIGNOFF_F_RF    1.4G
        SIGNOFF_IREF    10uA
        SIGNOFF_C_IF    {1e-12 1e-12}
    } {
        lappend results [conditions_with [list $name $value]]
    }
    join $results \n
} -result [join {
    {1 {SIGNOFF_VDD is 'high', not a number}}
    {1 {SIGNOFF_LO_DBM is not set to a number}}
    {1 {SIGNOFF_F_RF is not set to a number}}
    {1 {SIGNOFF_IREF is not set to a number}}
    {1 {SIGNOFF_C_IF is not set to a number}}
} \n]

test prediction-5 {a temperature that is not a number fails naming it} -body {
    lassign [conditions_with {SIGNOFF_TEMP warm}] status message
    list $status [string match "*SIGNOFF_TEMP*" $message]
} -result {1 1}

test prediction-6 {a supply or parameter of nan fails naming it} -body {
    set results {}
    foreach name {SIGNOFF_VDD SIGNOFF_IREF} {
        lassign [conditions_with [list $name nan]] status message
        lappend results $status [string match "*$name*" $message]
    }
    set results
} -result {1 1 1 1}

test prediction-7 {the caller's sign-off variables are left as they were} -body {
    expr {[lsort [array get env SIGNOFF_*]] eq [lsort $outside]}
} -result 1

# ----------------------------------------------------------------------------
# Probe columns
# ----------------------------------------------------------------------------

set f_rf 1.4e9
set header " frequency           v(xdut.g)           v(xdut.g)           v(ifp)              v(ifp)              v(lop)              v(lop)"
set probe_values {1.234567890123e+00 -2.345678901234e-01 9.876543210987e-02 3.141592653590e-03 -4.567890123457e-01 7.654321098765e-05}

proc probe_row {frequency {values ""}} {
    if {$values eq ""} { set values $::probe_values }
    set cells [list [format %.12e $frequency]]
    foreach value $values { lappend cells $value }
    return " [join $cells {  }]"
}

proc write_probe {name lines} {
    set path [file join $::folder $name.dat]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    return $path
}

proc probe_failure {name lines {frequency ""}} {
    if {$frequency eq ""} { set frequency $::f_rf }
    set path [write_probe $name $lines]
    list [catch {::finebias::probe::column $path $frequency} message] [string map [list $path PATH] $message]
}

test prediction-8 {a good probe file gives the gate, drain and bulk voltages} -body {
    ::finebias::probe::column [write_probe good [list $header [probe_row $f_rf]]] $f_rf
} -result {{1.234567890123e+00 -2.345678901234e-01} {9.876543210987e-02 3.141592653590e-03} {-4.567890123457e-01 7.654321098765e-05}}

test prediction-9 {a missing or empty probe file fails} -body {
    set path [file join $folder none.dat]
    list [catch {::finebias::probe::column $path $f_rf} message] [string map [list $path PATH] $message] \
        [probe_failure empty {}]
} -result {1 {PATH: no such probe file} {1 {PATH: not one row under the header 'frequency v(xdut.g) v(xdut.g) v(ifp) v(ifp) v(lop) v(lop)'}}}

test prediction-10 {two data rows or a wrong header fail} -body {
    set wrong [string map {v(ifp) v(ifn)} $header]
    list [probe_failure two_rows [list $header [probe_row $f_rf] [probe_row $f_rf]]] \
        [probe_failure wrong_header [list $wrong [probe_row $f_rf]]] \
        [probe_failure no_header [list [probe_row $f_rf]]]
} -result [list \
    {1 {PATH: not one row under the header 'frequency v(xdut.g) v(xdut.g) v(ifp) v(ifp) v(lop) v(lop)'}} \
    {1 {PATH: not one row under the header 'frequency v(xdut.g) v(xdut.g) v(ifp) v(ifp) v(lop) v(lop)'}} \
    {1 {PATH: not one row under the header 'frequency v(xdut.g) v(xdut.g) v(ifp) v(ifp) v(lop) v(lop)'}}]

test prediction-11 {a row of 6 or 8 numbers fails} -body {
    list [probe_failure six [list $header [probe_row $f_rf [lrange $probe_values 0 end-1]]]] \
        [probe_failure eight [list $header [probe_row $f_rf [concat $probe_values 1.0e+00]]]]
} -result {{1 {PATH: the row has not 7 numbers}} {1 {PATH: the row has not 7 numbers}}}

test prediction-12 {a field of nan, inf or x fails} -body {
    set results {}
    foreach word {nan inf x} {
        lappend results [probe_failure field_$word [list $header [probe_row $f_rf [lreplace $probe_values 3 3 $word]]]]
    }
    join $results \n
} -result [join {
    {1 {PATH: 'nan' is not a finite number}}
    {1 {PATH: 'inf' is not a finite number}}
    {1 {PATH: 'x' is not a finite number}}
} \n]

test prediction-13 {a frequency 2 ppm off either way fails and 0.5 ppm off passes} -body {
    set results {}
    foreach offset {2e-6 -2e-6 5e-7 -5e-7} {
        set frequency [expr {$f_rf * (1 + $offset)}]
        lappend results [lindex [probe_failure off [list $header [probe_row $frequency]]] 0]
    }
    lappend results [lindex [probe_failure high [list $header [probe_row [expr {$f_rf * (1 + 2e-6)}]]]] 1]
} -result {1 1 0 0 {PATH: the probe ran at 1.400002800000e+09 Hz, not at 1.4e9 Hz}}

# ----------------------------------------------------------------------------
# Static drain voltages
# ----------------------------------------------------------------------------

set op_header " xdut.lon__label1xt3 v(ifp)              v(ifn)"

proc op_failure {name lines} {
    set path [write_probe $name $lines]
    list [catch {::finebias::probe::drain_dc $path} message] [string map [list $path PATH] $message]
}

test prediction-14 {the static drain is the mean of IFP and IFN, whatever the first column} -body {
    format %.6f [::finebias::probe::drain_dc [write_probe op [list $op_header " 6.2e-05  6.251680861869e-01  6.248710763953e-01"]]]
} -result 0.625020

test prediction-15 {a missing file, a wrong header, a short row or a nan fails} -body {
    set path [file join $folder no_op.dat]
    list [catch {::finebias::probe::drain_dc $path} message] [string map [list $path PATH] $message] \
        [op_failure wrong_header [list " x v(ifn) v(ifp)" " 0 0.6 0.6"]] \
        [op_failure short [list $op_header " 0 0.6"]] \
        [op_failure nan [list $op_header " 0 0.6 nan"]] \
        [op_failure empty {}]
} -result [list 1 {PATH: no such operating point file} \
    {1 {PATH: not one row under a header ending in 'v(ifp) v(ifn)'}} \
    {1 {PATH: the row has not 3 numbers}} \
    {1 {PATH: 'nan' is not a finite number}} \
    {1 {PATH: not one row under a header ending in 'v(ifp) v(ifn)'}}]

file delete -force $folder
cleanupTests
