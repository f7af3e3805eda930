# ============================================================================
# exponential_nfet.tcl    closed-form coefficients of exponential_nfet.spice
# ============================================================================

namespace eval ::exponential_nfet {
    variable model_file [file join [file dirname [file normalize [info script]]] exponential_nfet.spice]
}

proc factorial {n} {
    set product 1
    for {set i 2} {$i <= $n} {incr i} { set product [expr {$product * $i}] }
    return $product
}

proc device_parameters {} {
    set channel [open $::exponential_nfet::model_file r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+(.*)$} $text -> pairs]} {
        error "exponential_nfet.spice has no .param line"
    }
    set found [dict create]
    foreach pair $pairs {
        lassign [split $pair =] key value
        dict set found $key $value
    }
    return $found
}

# Coefficient of vgs^j vbs^k vds^l of the exponential device.  The factorial
# and the order of the rates can be spoiled to show that the test sees it.
proc closed_form {term vgs vbs vds {factorials 1} {rates {gate body drain}}} {
    set parameters [device_parameters]
    dict with parameters {}
    set rate [dict create gate [expr {1.0 / $slope}] body $body drain [expr {-1.0 / $thermal}]]
    lassign [lmap name $rates {dict get $rate $name}] gate_rate body_rate drain_rate
    lassign $term j k l
    set gate [expr {exp($vgs / $slope) * $gate_rate ** $j}]
    set bulk [expr {exp($body * $vbs) * $body_rate ** $k}]
    if {$l == 0} {
        set drain [expr {1 - exp(-$vds / $thermal)}]
    } else {
        set drain [expr {-exp(-$vds / $thermal) * $drain_rate ** $l}]
    }
    set divisor [expr {$factorials ? [factorial $j] * [factorial $k] * [factorial $l] : 1}]
    return [expr {$i0 * $gate * $bulk * $drain / $divisor}]
}
