# ============================================================================
# complex.tcl    complex arithmetic and small linear solves
# ============================================================================

package require math::complexnumbers

namespace eval ::finebias::complex {
    # largest 1-norm condition number that a solve accepts
    variable condition_limit 1e12
}

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------
# Values are {real imaginary} lists as math::complexnumbers keeps them, made
# with doubles so that no division truncates.

proc ::finebias::complex::make {real {imaginary 0.0}} {
    return [list [expr {double($real)}] [expr {double($imaginary)}]]
}

proc ::finebias::complex::add {a b} { return [::math::complexnumbers::+ $a $b] }
proc ::finebias::complex::sub {a b} { return [::math::complexnumbers::- $a $b] }
proc ::finebias::complex::mul {a b} { return [::math::complexnumbers::* $a $b] }
proc ::finebias::complex::div {a b} { return [::math::complexnumbers::/ $a $b] }
proc ::finebias::complex::conj {a}  { return [::math::complexnumbers::conj $a] }
proc ::finebias::complex::abs {a}   { return [::math::complexnumbers::mod $a] }

proc ::finebias::complex::scale {factor a} {
    lassign $a real imaginary
    return [list [expr {$factor * $real}] [expr {$factor * $imaginary}]]
}

proc ::finebias::complex::inverse {a} {
    return [div {1.0 0.0} $a]
}

# e^(j phase)
proc ::finebias::complex::unit {phase} {
    return [list [expr {cos($phase)}] [expr {sin($phase)}]]
}

proc ::finebias::complex::sum {values} {
    set total {0.0 0.0}
    foreach value $values { set total [add $total $value] }
    return $total
}

# ----------------------------------------------------------------------------
# Linear systems
# ----------------------------------------------------------------------------

# LU factors of a square matrix (a list of rows) by Gaussian elimination
# with partial pivoting.  A matrix that is singular, or whose 1-norm
# condition number exceeds the limit, fails with a message naming it.
proc ::finebias::complex::factor {matrix {name matrix}} {
    variable condition_limit
    set size [llength $matrix]
    if {$size == 0} {
        error "$name is empty"
    }
    foreach row $matrix {
        if {[llength $row] != $size} {
            error "$name is not square"
        }
        foreach value $row {
            lassign $value real imaginary
            if {[llength $value] != 2 || ![string is double -strict $real] || ![string is double -strict $imaginary]
                    || [catch {expr {abs($real) + abs($imaginary) < Inf}} finite] || !$finite} {
                error "$name holds '$value', not a finite complex number"
            }
        }
    }

    set norm [norm_one $matrix]
    if {$norm == 0.0} {
        error "$name is singular (every entry is zero)"
    }
    set lu $matrix
    set order {}
    for {set i 0} {$i < $size} {incr i} { lappend order $i }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set largest [abs [lindex $lu $column $column]]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set magnitude [abs [lindex $lu $row $column]]
            if {$magnitude > $largest} {
                set largest $magnitude
                set pivot $row
            }
        }
        if {$largest <= 1e-300 * $norm} {
            error "$name is singular (no pivot in column [expr {$column + 1}])"
        }
        if {$pivot != $column} {
            set swap [lindex $lu $pivot]
            lset lu $pivot [lindex $lu $column]
            lset lu $column $swap
            set swap [lindex $order $pivot]
            lset order $pivot [lindex $order $column]
            lset order $column $swap
        }
        set diagonal [lindex $lu $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set multiplier [div [lindex $lu $row $column] $diagonal]
            lset lu $row $column $multiplier
            for {set k [expr {$column + 1}]} {$k < $size} {incr k} {
                lset lu $row $k [sub [lindex $lu $row $k] [mul $multiplier [lindex $lu $column $k]]]
            }
        }
    }

    set factors [list $lu $order]
    set condition [expr {$norm * [norm_one [inverse_from $factors]]}]
    if {!($condition <= $condition_limit)} {
        error [format "%s is ill-conditioned (1-norm condition number %.3g)" $name $condition]
    }
    return $factors
}

proc ::finebias::complex::norm_one {matrix} {
    set size [llength $matrix]
    set largest 0.0
    for {set column 0} {$column < $size} {incr column} {
        set total 0.0
        foreach row $matrix {
            set total [expr {$total + [abs [lindex $row $column]]}]
        }
        set largest [expr {max($largest, $total)}]
    }
    return $largest
}

# x of A x = b from the factors of A.
proc ::finebias::complex::apply {factors vector} {
    lassign $factors lu order
    set size [llength $lu]
    if {[llength $vector] != $size} {
        error "a vector of [llength $vector] cannot be solved against a matrix of $size"
    }
    set y {}
    for {set row 0} {$row < $size} {incr row} {
        set value [lindex $vector [lindex $order $row]]
        for {set k 0} {$k < $row} {incr k} {
            set value [sub $value [mul [lindex $lu $row $k] [lindex $y $k]]]
        }
        lappend y $value
    }
    set x [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set value [lindex $y $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set value [sub $value [mul [lindex $lu $row $k] [lindex $x $k]]]
        }
        lset x $row [div $value [lindex $lu $row $row]]
    }
    return $x
}

proc ::finebias::complex::inverse_from {factors} {
    set size [llength [lindex $factors 0]]
    set columns {}
    for {set column 0} {$column < $size} {incr column} {
        set unit [lrepeat $size {0.0 0.0}]
        lset unit $column {1.0 0.0}
        lappend columns [apply $factors $unit]
    }
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        lappend rows [lmap column $columns {lindex $column $row}]
    }
    return $rows
}

proc ::finebias::complex::solve {matrix vector {name matrix}} {
    return [apply [factor $matrix $name] $vector]
}

proc ::finebias::complex::invert {matrix {name matrix}} {
    return [inverse_from [factor $matrix $name]]
}

proc ::finebias::complex::multiply {matrix vector} {
    set result {}
    foreach row $matrix {
        set total {0.0 0.0}
        foreach value $row element $vector {
            set total [add $total [mul $value $element]]
        }
        lappend result $total
    }
    return $result
}
