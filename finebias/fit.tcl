# ============================================================================
# fit.tcl    polynomial window fit of the drain current
# ============================================================================

namespace eval ::finebias::fit {
    variable symbols {gm gmb gds}
}

# ----------------------------------------------------------------------------
# Coefficient names
# ----------------------------------------------------------------------------

# Exponent triples (vgs, vbs, vds) of orders 1 to the given order, each order
# in descending lexicographic order: (2 0 0), (1 1 0), (1 0 1), (0 2 0) ...
proc ::finebias::fit::terms {{highest 4}} {
    set found {}
    for {set order 1} {$order <= $highest} {incr order} {
        for {set j $order} {$j >= 0} {incr j -1} {
            for {set k [expr {$order - $j}]} {$k >= 0} {incr k -1} {
                lappend found [list $j $k [expr {$order - $j - $k}]]
            }
        }
    }
    return $found
}

# K2_gm for (2 0 0), K2_gm_gmb for (1 1 0), K4_3gm_gmb for (3 1 0).  A term
# in one variable carries no count, as in the thesis's K_2gm.
proc ::finebias::fit::name {term} {
    variable symbols
    set order [::tcl::mathop::+ {*}$term]
    set present {}
    foreach power $term symbol $symbols {
        if {$power > 0} { lappend present $power $symbol }
    }
    if {[llength $present] == 2} {
        return K${order}_[lindex $present 1]
    }
    set parts [lmap {power symbol} $present {expr {$power > 1 ? "$power$symbol" : $symbol}}]
    return K${order}_[join $parts _]
}

# ----------------------------------------------------------------------------
# Orthogonal polynomials on the window
# ----------------------------------------------------------------------------

# Polynomials p0 .. p(degree) orthogonal over the points -half .. half, as
# lists of monomial coefficients, lowest power first.
proc ::finebias::fit::orthogonal {half degree} {
    set points {}
    for {set i -$half} {$i <= $half} {incr i} { lappend points [expr {double($i)}] }

    set polynomials {}
    for {set a 0} {$a <= $degree} {incr a} {
        set monomial [lrepeat [expr {$degree + 1}] 0.0]
        lset monomial $a 1.0
        set candidate $monomial
        # two passes keep the basis orthogonal to rounding
        for {set pass 0} {$pass < 2} {incr pass} {
            foreach previous $polynomials {
                set scale [expr {[inner $points $candidate $previous] / [inner $points $previous $previous]}]
                set candidate [lmap c $candidate p $previous {expr {$c - $scale * $p}}]
            }
        }
        lappend polynomials $candidate
    }
    return [list $points $polynomials]
}

proc ::finebias::fit::value {coefficients x} {
    set sum 0.0
    foreach c [lreverse $coefficients] { set sum [expr {$sum * $x + $c}] }
    return $sum
}

proc ::finebias::fit::inner {points first second} {
    set sum 0.0
    foreach x $points {
        set sum [expr {$sum + [value $first $x] * [value $second $x]}]
    }
    return $sum
}

# ----------------------------------------------------------------------------
# Pseudo-inverse
# ----------------------------------------------------------------------------

# Rows of the least-squares pseudo-inverse for a total-degree polynomial on a
# box of (2 half + 1)^3 points spaced by steps {vgs vbs vds}, one row for
# each term of orders 1 to 4.  Samples run with vds slowest and vgs fastest.
# Products of orthogonal polynomials are orthogonal on the box, so the rows
# follow in closed form without a linear solve.
proc ::finebias::fit::pseudo_inverse {half steps degree} {
    if {2 * $half < $degree} {
        error "a window of [expr {2 * $half + 1}] points along each axis cannot fit order $degree"
    }
    lassign [orthogonal $half $degree] points polynomials
    set values {}
    set norms {}
    foreach p $polynomials {
        lappend values [lmap x $points {value $p $x}]
        lappend norms [inner $points $p $p]
    }

    set rows {}
    foreach term [terms] {
        lassign $term j k l
        set row [lrepeat [expr {[llength $points] ** 3}] 0.0]
        for {set a $j} {$a <= $degree} {incr a} {
            for {set b $k} {$a + $b <= $degree} {incr b} {
                for {set c $l} {$a + $b + $c <= $degree} {incr c} {
                    set weight [expr {[lindex $polynomials $a $j] * [lindex $polynomials $b $k] \
                        * [lindex $polynomials $c $l] / ([lindex $norms $a] * [lindex $norms $b] * [lindex $norms $c])}]
                    if {$weight == 0.0} { continue }
                    set index 0
                    foreach pw [lindex $values $c] {
                        foreach pv [lindex $values $b] {
                            set factor [expr {$weight * $pw * $pv}]
                            foreach pu [lindex $values $a] {
                                lset row $index [expr {[lindex $row $index] + $factor * $pu}]
                                incr index
                            }
                        }
                    }
                }
            }
        }
        lassign $steps hu hv hw
        set scale [expr {double($hu) ** -$j * double($hv) ** -$k * double($hw) ** -$l}]
        lappend rows [lmap r $row {expr {$r * $scale}}]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Folded windows
# ----------------------------------------------------------------------------
# Each row is even or odd along each axis, so a window folded into sums and
# differences about its centre needs an eighth of the multiplications.

# Even and odd parts along the axis of a list whose entries run with inner
# entries to a step of that axis: f(0), f(i) + f(-i) and f(i) - f(-i).
proc ::finebias::fit::fold_axis {values inner half} {
    set even {}
    set odd {}
    set total [llength $values]
    set block [expr {(2 * $half + 1) * $inner}]
    for {set start 0} {$start < $total} {incr start $block} {
        set centre [expr {$start + $half * $inner}]
        lappend even {*}[lrange $values $centre [expr {$centre + $inner - 1}]]
        for {set i 1} {$i <= $half} {incr i} {
            set up [expr {$centre + $i * $inner}]
            set down [expr {$centre - $i * $inner}]
            foreach p [lrange $values $up [expr {$up + $inner - 1}]] m [lrange $values $down [expr {$down + $inner - 1}]] {
                lappend even [expr {$p + $m}]
                lappend odd [expr {$p - $m}]
            }
        }
    }
    return [list $even $odd]
}

# The eight parts of a window, indexed by parity u + 2 v + 4 w.
proc ::finebias::fit::fold {values half} {
    set parts [lrepeat 8 {}]
    lassign [fold_axis $values 1 $half] even odd
    foreach pu {0 1} along_u [list $even $odd] {
        set inner_u [expr {$pu ? $half : $half + 1}]
        lassign [fold_axis $along_u $inner_u $half] even odd
        foreach pv {0 1} along_v [list $even $odd] {
            set inner_v [expr {$inner_u * ($pv ? $half : $half + 1)}]
            lassign [fold_axis $along_v $inner_v $half] even odd
            lset parts [expr {$pu + 2 * $pv}] $even
            lset parts [expr {$pu + 2 * $pv + 4}] $odd
        }
    }
    return $parts
}

# Rows in folded form, {part weights} each.  A folded entry off the centre
# stands for two samples, so it carries half the row's weight per axis.
proc ::finebias::fit::fold_rows {rows half} {
    set folded {}
    foreach row $rows {
        set parts [fold $row $half]
        set best 0
        set norms [lmap part $parts {::tcl::mathop::+ 0.0 {*}[lmap r $part {expr {abs($r)}}]}]
        set largest [::tcl::mathfunc::max {*}$norms]
        foreach norm $norms parity {0 1 2 3 4 5 6 7} {
            if {$norm == $largest} {
                set best $parity
            } elseif {$norm > 1e-9 * $largest} {
                error "a fitting row is neither even nor odd along each axis"
            }
        }
        set weights {}
        set pu [expr {$best & 1}]
        set pv [expr {($best >> 1) & 1}]
        set pw [expr {($best >> 2) & 1}]
        foreach w [range $pw $half] {
            foreach v [range $pv $half] {
                foreach u [range $pu $half] {
                    lappend weights [expr {($u ? 0.5 : 1.0) * ($v ? 0.5 : 1.0) * ($w ? 0.5 : 1.0)}]
                }
            }
        }
        lappend folded [list $best [lmap r [lindex $parts $best] weight $weights {expr {$r * $weight}}]]
    }
    return $folded
}

proc ::finebias::fit::range {odd half} {
    set found {}
    for {set i $odd} {$i <= $half} {incr i} { lappend found $i }
    return $found
}

# Coefficients of one window of samples.
proc ::finebias::fit::apply {folded samples half} {
    set parts [fold $samples $half]
    set found {}
    foreach item $folded {
        lassign $item parity row
        set sum 0.0
        foreach r $row s [lindex $parts $parity] { set sum [expr {$sum + $r * $s}] }
        lappend found $sum
    }
    return $found
}
