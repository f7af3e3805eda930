# ============================================================================
# lowv.test    low-supply figures and mechanisms of the lowv testbench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project benches lowv_lib.tcl]

set folder [scratch lowv]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Figures of a corner with every mechanism just inside its threshold.
proc inside {} {
    return [dict create v_iref 0.1501 mirror_fraction 0.9001 drain_min 0.1001]
}

# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------
test lowv-1 {a corner just inside every threshold has no mechanism} -body {
    ::lowv::mechanisms [inside]
} -result {}

test lowv-2 {the IREF pin just below 0.15 V is the reference} -body {
    ::lowv::mechanisms [dict replace [inside] v_iref 0.1499]
} -result reference

test lowv-3 {replica current just below 0.9 of its 1.0 V value is the mirror} -body {
    ::lowv::mechanisms [dict replace [inside] mirror_fraction 0.8999]
} -result mirror

test lowv-4 {a drain minimum just below 0.10 V is the drain} -body {
    ::lowv::mechanisms [dict replace [inside] drain_min 0.0999]
} -result drain

test lowv-5 {all three at once come in chain order} -body {
    ::lowv::mechanisms [dict create v_iref -0.2 mirror_fraction 0.1 drain_min 0.05]
} -result {reference mirror drain}

test lowv-6 {the drain limits the gain ahead of the mirror, the reference never} -body {
    list [::lowv::gain_limit {reference mirror drain}] [::lowv::gain_limit {reference mirror}] \
        [::lowv::gain_limit reference] [::lowv::gain_limit {}]
} -result {drain mirror none none}

test lowv-7 {a missing figure fails} -body {
    ::lowv::mechanisms [dict remove [inside] drain_min]
} -returnCodes error -result {no figure drain_min}

test lowv-8 {a garbled figure fails} -body {
    ::lowv::mechanisms [dict replace [inside] v_iref 0.1x]
} -returnCodes error -result {no figure v_iref}

# ----------------------------------------------------------------------------
# Least over corners
# ----------------------------------------------------------------------------
test lowv-9 {the least drain is found in either order} -body {
    set first [dict create tt {drain_min 0.30} sf_hot {drain_min 0.25}]
    set second [dict create sf_hot {drain_min 0.25} tt {drain_min 0.30}]
    list [::lowv::least $first drain_min] [::lowv::least $second drain_min]
} -result {{sf_hot 0.25} {sf_hot 0.25}}

test lowv-10 {a corner without the figure fails} -body {
    ::lowv::least [dict create tt {drain_min 0.30} ss_cold {v_iref 0.1}] drain_min
} -returnCodes error -result {corner ss_cold has no figure drain_min}

# ----------------------------------------------------------------------------
# Reading and the LO window
# ----------------------------------------------------------------------------
test lowv-11 {mean and least of both drains, unequal in both orders} -body {
    set path [write_text [file join $folder window.dat] \
        " time v(ifp) v(ifn) v(iref) \n 0 0.40 0.30 0.1 \n 1 0.20 0.50 0.3 \n"]
    set forward [::lowv::cycle_figures [::lowv::read_columns $path $::lowv::cycle_names]]
    set path [write_text [file join $folder swapped.dat] \
        " time v(ifp) v(ifn) v(iref) \n 0 0.30 0.40 0.1 \n 1 0.50 0.20 0.3 \n"]
    set backward [::lowv::cycle_figures [::lowv::read_columns $path $::lowv::cycle_names]]
    list {*}[lmap key {drain_dc drain_min v_iref} {format %.3f [dict get $forward $key]}] \
        {*}[lmap key {drain_dc drain_min v_iref} {format %.3f [dict get $backward $key]}]
} -result {0.350 0.200 0.200 0.350 0.200 0.200}

test lowv-12 {a missing file fails} -body {
    ::lowv::read_columns [file join $folder none.dat] $::lowv::cycle_names
} -returnCodes error -match glob -result {*none.dat: no such file}

test lowv-13 {a missing column fails} -body {
    set path [write_text [file join $folder short.dat] " time v(ifp) v(iref) \n 0 0.4 0.1 \n"]
    ::lowv::read_columns $path $::lowv::cycle_names
} -returnCodes error -match glob -result {*short.dat: no column v(ifn)}

test lowv-14 {a garbled value fails} -body {
    set path [write_text [file join $folder garbled.dat] \
        " time v(ifp) v(ifn) v(iref) \n 0 0.4 0.3 0.1 \n 1 0.4 nan? 0.1 \n"]
    ::lowv::read_columns $path $::lowv::cycle_names
} -returnCodes error -match glob -result {*line 3: 'nan?' is not a number}

test lowv-15 {a cut row fails} -body {
    set path [write_text [file join $folder cut.dat] \
        " time v(ifp) v(ifn) v(iref) \n 0 0.4 0.3 0.1 \n 1 0.4 0.3 \n"]
    ::lowv::read_columns $path $::lowv::cycle_names
} -returnCodes error -match glob -result {*line 3 has 3 fields, not 4}

test lowv-16 {a mirror without current at 1.0 V fails} -body {
    set levels [dict create nominal_mirror 0.0 static_mirror 1e-6 nominal_vb 0.6 static_vb 0.5 \
        static_gate 0.5 nominal_gate 0.6]
    ::lowv::figures $levels [dict create v(ifp) {0.4 0.4} v(ifn) {0.4 0.4} v(iref) {0.1 0.1}]
} -returnCodes error -result {the mirror gives no current at 1.0 V (0.0 A)}

# ----------------------------------------------------------------------------
# Against a hand reading of a run
# ----------------------------------------------------------------------------
# The case is cut from the LO window of the base block at tt and 0.6 V.  Read
# by hand with awk over the whole window, the least drain sample is
# 0.39006 V on IFP at 584.34 ns, and the drains' mean is 0.41353 V with a
# highest sample of 0.43917 V, so the LO swings them by about 25 mV.
test lowv-17 {the least drain of a run matches the hand reading} -body {
    set columns [::lowv::read_columns [file join $::cases lowv_cycle_tt_0v6.dat] $::lowv::cycle_names]
    format %.5f [dict get [::lowv::cycle_figures $columns] drain_min]
} -result 0.39006

cleanupTests
file delete -force $folder
