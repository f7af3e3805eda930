# ============================================================================
# bias_order.test    finger pair order of the mirror row
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project finebias design.tcl]

# Mean finger position of each device in the row, dummies counted, as
# {reference output}.
proc centroids {pairs} {
    set sums [dict create A 0 B 0]
    set counts [dict create A 0 B 0]
    set finger 1
    foreach pair $pairs {
        dict incr sums $pair [expr {2 * $finger + 1}]
        dict incr counts $pair 2
        incr finger 2
    }
    lmap device {A B} { expr {double([dict get $sums $device]) / [dict get $counts $device]} }
}

test bias-order-1 {8 reference and 12 output fingers spread the four A pairs} -body {
    ::finebias::design::mirror_order 8 12
} -result {B A B A B B A B A B}

test bias-order-2 {8 and 6 fingers, the planted fault, spread the three B pairs} -body {
    ::finebias::design::mirror_order 8 6
} -result {A B A B A B A}

test bias-order-3 {two odd pair counts stop with both counts named} -body {
    ::finebias::design::mirror_order 6 10
} -returnCodes error -match glob -result {*mirror_ref_fingers 6*mirror_out_fingers 10*3 and 5 pairs*}

test bias-order-4 {a zero count stops with its name} -body {
    ::finebias::design::mirror_order 8 0
} -returnCodes error -match glob -result {mirror_out_fingers is 0;*}

test bias-order-5 {an odd finger count stops with its name} -body {
    ::finebias::design::mirror_order 7 12
} -returnCodes error -match glob -result {mirror_ref_fingers is 7;*}

test bias-order-6 {every drawable count gives a palindrome with both centroids at the row's centre} -body {
    set wrong {}
    for {set a 1} {$a <= 16} {incr a} {
        for {set b 1} {$b <= 16} {incr b} {
            if {$a % 2 && $b % 2} { continue }
            set pairs [::finebias::design::mirror_order [expr {2 * $a}] [expr {2 * $b}]]
            lassign [centroids $pairs] ref out
            set centre [expr {$a + $b + 0.5}]
            if {$pairs ne [lreverse $pairs] || [llength [lsearch -all $pairs A]] != $a
                    || abs($ref - $centre) > 1e-9 || abs($out - $centre) > 1e-9} {
                lappend wrong "$a+$b: $pairs"
            }
        }
    }
    set wrong
} -result {}

test bias-order-7 {the committed and the fault's orders have coinciding centroids} -body {
    list [centroids [::finebias::design::mirror_order 8 12]] [centroids [::finebias::design::mirror_order 8 6]]
} -result {{10.5 10.5} {7.5 7.5}}

cleanupTests
