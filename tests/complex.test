# ============================================================================
# complex.test    complex arithmetic and LU solves
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project finebias complex.tcl]

# Matrix or vector of {real imaginary} pairs, from integers or decimals.
proc matrix_of {rows} {
    lmap row $rows { lmap value $row { ::finebias::complex::make {*}$value } }
}

proc vector_of {values} {
    lmap value $values { ::finebias::complex::make {*}$value }
}

# Largest entry distance between two vectors, over the largest entry of the
# second.
proc vector_error {found wanted} {
    set worst 0.0
    set scale 0.0
    foreach a $found b $wanted {
        set worst [expr {max($worst, [::finebias::complex::abs [::finebias::complex::sub $a $b]])}]
        set scale [expr {max($scale, [::finebias::complex::abs $b])}]
    }
    return [expr {$worst / $scale}]
}

proc product {left right} {
    set size [llength $right]
    set columns {}
    for {set column 0} {$column < $size} {incr column} {
        lappend columns [::finebias::complex::multiply $left [lmap row $right {lindex $row $column}]]
    }
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        lappend rows [lmap column $columns {lindex $column $row}]
    }
    return $rows
}

proc identity_error {matrix} {
    set worst 0.0
    set index 0
    foreach row $matrix {
        set column 0
        foreach value $row {
            set wanted [expr {$column == $index ? {1.0 0.0} : {0.0 0.0}}]
            set worst [expr {max($worst, [::finebias::complex::abs [::finebias::complex::sub $value $wanted]])}]
            incr column
        }
        incr index
    }
    return $worst
}

# Solve A x = b with b made from a known x; returns the relative error.
proc round_trip {matrix answer} {
    set found [::finebias::complex::solve $matrix [::finebias::complex::multiply $matrix $answer]]
    return [vector_error $found $answer]
}

set general [matrix_of {
    {{2 1}     {-1 0.5}     {0.3 -2}}
    {{0.5 -1}  {3 0}        {1 1}}
    {{-1 2}    {0.25 0.75}  {4 -1}}
}]
set answer [vector_of {{1 -2} {0.5 3} {-1.5 0.25}}]

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

test complex-1 {values made from integers divide without truncation} -body {
    list [::finebias::complex::div [::finebias::complex::make 1] [::finebias::complex::make 2]] \
        [::finebias::complex::mul {0 1} {0 1}] [::finebias::complex::abs {3 4}]
} -result {{0.5 0.0} {-1 0} 5.0}

# ----------------------------------------------------------------------------
# Solves
# ----------------------------------------------------------------------------

test complex-2 {a 3x3 solve returns the known answer to 1e-12} -body {
    expr {[round_trip $general $answer] < 1e-12}
} -result 1

# (1 + j) + 2 j = 1 + 3j and 3 + (4 - j) j = 4 + 4j
test complex-3 {a 2x2 solve returns 1 and j} -body {
    set matrix [matrix_of {{{1 1} {2 0}} {{3 0} {4 -1}}}]
    set found [::finebias::complex::solve $matrix [vector_of {{1 3} {4 4}}]]
    expr {[vector_error $found [vector_of {{1 0} {0 1}}]] < 1e-12}
} -result 1

test complex-4 {a zero on every diagonal entry still solves} -body {
    set matrix [matrix_of {
        {{0 0}   {1 1}    {2 0}}
        {{1 0}   {0 0}    {3 -1}}
        {{4 1}   {-3 0}   {0 0}}
    }]
    expr {[round_trip $matrix $answer] < 1e-12}
} -result 1

# Without a row swap the multiplier of 1e20 wipes out the answer.
test complex-5 {a tiny first pivot is swapped for the largest, wherever it lies} -body {
    set middle [matrix_of {
        {{1e-20 0}  {1 0}   {0 1}}
        {{2 0}      {1 0}   {1 0}}
        {{1 0}      {0 0}   {3 0}}
    }]
    set last [matrix_of {
        {{1e-20 0}  {1 0}   {0 1}}
        {{1 0}      {0 0}   {3 0}}
        {{2 0}      {1 0}   {1 0}}
    }]
    set ones [vector_of {{1 0} {1 0} {1 0}}]
    list [expr {[round_trip $middle $ones] < 1e-12}] [expr {[round_trip $last $ones] < 1e-12}]
} -result {1 1}

test complex-6 {the inverse times the matrix is the identity, on either side} -body {
    set inverse [::finebias::complex::invert $general]
    list [expr {[identity_error [product $inverse $general]] < 1e-12}] \
        [expr {[identity_error [product $general $inverse]] < 1e-12}]
} -result {1 1}

test complex-7 {the 1-norm is the largest column sum in either column order} -body {
    list [::finebias::complex::norm_one {{{3 4} {1 0}} {{0 0} {2 0}}}] \
        [::finebias::complex::norm_one {{{1 0} {3 4}} {{2 0} {0 0}}}]
} -result {5.0 5.0}

# ----------------------------------------------------------------------------
# Singular and ill-conditioned matrices
# ----------------------------------------------------------------------------

test complex-8 {a singular matrix fails naming it} -body {
    set proportional [matrix_of {{{1 1} {2 2}} {{2 2} {4 4}}}]
    set vector [vector_of {{1 0} {1 0}}]
    list [catch {::finebias::complex::solve $proportional $vector} message] $message \
        [catch {::finebias::complex::solve $proportional $vector gain} message] $message \
        [catch {::finebias::complex::factor [matrix_of {{{0 0} {0 0}} {{0 0} {0 0}}}] wiring} message] $message
} -result {1 {matrix is singular (no pivot in column 2)} 1 {gain is singular (no pivot in column 2)} 1 {wiring is singular (every entry is zero)}}

# Rounding leaves a pivot near 1e-16 here, so the condition check is what
# stops it.
test complex-9 {a matrix singular only to rounding fails as ill-conditioned} -body {
    list [catch {::finebias::complex::factor [matrix_of {{1 2 3} {4 5 6} {7 8 9}}]} message] \
        [string match "matrix is ill-conditioned (1-norm condition number *)" $message]
} -result {1 1}

# Rows {1 1} and {1 1+gap} give a condition number of (2 + gap)^2 / gap.
proc nearly_equal {gap} {
    return [list {{1.0 0.0} {1.0 0.0}} [list {1.0 0.0} [list [expr {1.0 + $gap}] 0.0]]]
}

test complex-10 {a condition number of 4e14 fails as ill-conditioned} -body {
    set status [catch {::finebias::complex::factor [nearly_equal 1e-14] gain} message]
    set reported [lindex [regexp -inline {number (\S+)\)$} $message] 1]
    list $status [string match "gain is ill-conditioned (1-norm condition number *)" $message] \
        [expr {abs($reported / 4e14 - 1) < 0.01}]
} -result {1 1 1}

test complex-11 {a condition number of 4e10 solves} -body {
    set found [::finebias::complex::solve [nearly_equal 1e-10] [vector_of {{2 0} {2 0}}]]
    expr {[vector_error $found [vector_of {{2 0} {0 0}}]] < 1e-12}
} -result 1

test complex-12 {the limit of 1e12 fails at 2e12 and passes at 5e11} -body {
    list [catch {::finebias::complex::factor [nearly_equal 2e-12]}] \
        [catch {::finebias::complex::factor [nearly_equal 8e-12]}]
} -result {1 0}

# ----------------------------------------------------------------------------
# Malformed input
# ----------------------------------------------------------------------------

test complex-13 {a non-square, ragged or empty matrix fails} -body {
    set results {}
    foreach matrix [list \
        [matrix_of {{{1 0} {0 0} {0 0}} {{0 0} {1 0} {0 0}}}] \
        [matrix_of {{{1 0} {0 0}} {{1 0}}}] \
        {}] {
        lappend results [catch {::finebias::complex::factor $matrix} message] $message
    }
    set results
} -result {1 {matrix is not square} 1 {matrix is not square} 1 {matrix is empty}}

test complex-14 {an entry that is not a finite complex number fails} -body {
    set results {}
    foreach entry {{nan 0} {0 nan} 1.0 {inf 0} {0 -1e400} {1 x} {1 2 3}} {
        set matrix [list [list {1.0 0.0} $entry] {{0.0 0.0} {1.0 0.0}}]
        lappend results [list [catch {::finebias::complex::factor $matrix} message] $message]
    }
    join $results \n
} -result [join {
    {1 {matrix holds 'nan 0', not a finite complex number}}
    {1 {matrix holds '0 nan', not a finite complex number}}
    {1 {matrix holds '1.0', not a finite complex number}}
    {1 {matrix holds 'inf 0', not a finite complex number}}
    {1 {matrix holds '0 -1e400', not a finite complex number}}
    {1 {matrix holds '1 x', not a finite complex number}}
    {1 {matrix holds '1 2 3', not a finite complex number}}
} \n]

test complex-15 {a vector one short or one long fails against the factors} -body {
    set factors [::finebias::complex::factor $general]
    list [catch {::finebias::complex::apply $factors [lrange $answer 0 1]} message] $message \
        [catch {::finebias::complex::apply $factors [concat $answer {{1.0 0.0}}]} message] $message
} -result {1 {a vector of 2 cannot be solved against a matrix of 3} 1 {a vector of 4 cannot be solved against a matrix of 3}}

cleanupTests
