# ============================================================================
# balance.tcl    extracted ground capacitance of the IF and LO pairs
# ============================================================================

namespace eval ::finebias::balance {
    variable pairs  {if {IFP IFN} lo {LOP LON}}
    variable ground {VSS 0}
    # percent
    variable limit  5.0
    # Added to the limit so that a pair exactly 5 % apart is not failed by
    # the rounding of the parsed values.
    variable slack  1e-9
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

# Statements of a SPICE file as {line text} pairs, with continuation lines
# joined to the statement they continue.  Comments and blank lines are
# dropped, so a continuation after a comment still joins the statement above.
proc ::finebias::balance::statements {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such netlist (signoff run signoff/mixer.toml --only pex writes it)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: the netlist is empty"
    }

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $found]} {
                error "$path line $number: a continuation line with no statement above it"
            }
            lset found end 1 "[lindex $found end 1] [string range $line 1 end]"
            continue
        }
        lappend found [list $number $line]
    }
    return $found
}

# A SPICE capacitance in farads, or an error for anything else.
proc ::finebias::balance::farads {value} {
    variable scales
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([fpnumFPNUM]?)$} \
            $value -> number suffix]} {
        return -code error "'$value' is not a capacitance"
    }
    set farads [expr {double($number)}]
    if {$suffix ne ""} {
        set farads [expr {$farads * [dict get $scales [string tolower $suffix]]}]
    }
    if {$farads < 0} {
        return -code error "'$value' is a negative capacitance"
    }
    return $farads
}

# The net a node belongs to.  Magic's resistance extraction splits a net
# into subnodes named NET__labelNxnNNN or NET__labelNxtNN.
proc ::finebias::balance::net {node} {
    set cut [string first __label $node]
    if {$cut > 0} {
        return [string range $node 0 [expr {$cut - 1}]]
    }
    return $node
}

proc ::finebias::balance::grounded {node} {
    variable ground
    return [expr {[net $node] in $ground}]
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# Ground and coupling capacitance in farads of each named net, as a dict
# NET -> {ground F coupling F}.  Only VSS and node 0 count as ground, so
# capacitance to VDD is listed with the coupling.  A capacitor between two
# subnodes of one net joins nothing and is left out.
proc ::finebias::balance::measure {path nets} {
    set totals [dict create]
    set grounded_count [dict create]
    foreach name $nets {
        dict set totals $name {ground 0.0 coupling 0.0}
        dict set grounded_count $name 0
    }

    foreach statement [statements $path] {
        lassign $statement number line
        if {![string match -nocase c* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path line $number: capacitor [lindex $fields 0] has [llength $fields] fields, not 4 (Cname node1 node2 value)"
        }
        lassign $fields name first second value
        if {[catch {farads $value} farads]} {
            error "$path line $number: capacitor $name: $farads"
        }

        set first_net [net $first]
        set second_net [net $second]
        if {$first_net eq $second_net} {
            continue
        }
        set first_ground [grounded $first]
        set second_ground [grounded $second]

        # each end in turn
        foreach {end end_ground far_ground} [list \
                $first_net $first_ground $second_ground \
                $second_net $second_ground $first_ground] {
            if {$end_ground || ![dict exists $totals $end]} {
                continue
            }
            if {$far_ground} {
                dict set totals $end ground [expr {[dict get $totals $end ground] + $farads}]
                dict incr grounded_count $end
            } else {
                dict set totals $end coupling [expr {[dict get $totals $end coupling] + $farads}]
            }
        }
    }

    foreach name $nets {
        if {[dict get $grounded_count $name] == 0} {
            error "$path: net $name has no capacitor to ground"
        }
        if {[dict get $totals $name ground] <= 0} {
            error "$path: net $name has zero capacitance to ground"
        }
    }
    return $totals
}

# Percent by which the larger of two capacitances exceeds the smaller.
proc ::finebias::balance::percent {first second} {
    set larger [expr {max($first, $second)}]
    set smaller [expr {min($first, $second)}]
    return [expr {100.0 * ($larger - $smaller) / $smaller}]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# The report text and whether both pairs are within the limit.
proc ::finebias::balance::run {path} {
    variable pairs
    variable limit
    variable slack
    set nets [concat {*}[dict values $pairs]]
    set totals [measure $path $nets]

    set lines [list [format "%-6s %10s %12s" net "ground fF" "coupling fF"]]
    foreach name $nets {
        lappend lines [format "%-6s %10.3f %12.3f" $name \
            [expr {[dict get $totals $name ground] * 1e15}] \
            [expr {[dict get $totals $name coupling] * 1e15}]]
    }

    set met 1
    dict for {pair names} $pairs {
        lassign $names first second
        set first_value [dict get $totals $first ground]
        set second_value [dict get $totals $second ground]
        set balance [percent $first_value $second_value]
        if {$first_value > $second_value} {
            set larger $first
        } elseif {$second_value > $first_value} {
            set larger $second
        } else {
            set larger neither
        }
        lappend lines [format "%s_balance_pct %.2f (%s %.1f fF, %s %.1f fF, larger %s)" \
            $pair $balance $first [expr {$first_value * 1e15}] \
            $second [expr {$second_value * 1e15}] $larger]
        if {$balance > $limit + $slack} {
            set met 0
        }
    }
    lappend lines [expr {$met ? "balance met" : "balance missed"}]
    return [list [join $lines \n] $met]
}
