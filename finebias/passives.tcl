# ============================================================================
# passives.tcl    kit resistors from the kit's parameters
# ============================================================================

# The kit's res_high_po is a head of fixed resistance and a body of sheet
# resistance with its own temperature coefficients.  The values below
# follow the kit's model file.
namespace eval ::finebias::passives {
    variable head_ohms     345.8312   ;# ohm a square of the head, width weff + 0.1558 um
    variable head_extra    0.1558
    variable body_extra    0.247      ;# um of body beyond the drawn length
    variable narrow_width  0.69       ;# um below which the body narrows further
    variable narrow_slope  0.0672
    variable body_tnom     30.0
}

# ----------------------------------------------------------------------------
# Resistance in a deck
# ----------------------------------------------------------------------------
# A SPICE expression of the kit's parameters and temper, so that it follows
# whatever corner and temperature the deck loads the kit at.

proc ::finebias::passives::resistor_expression {width length} {
    variable head_ohms
    variable head_extra
    variable body_extra
    variable narrow_width
    variable narrow_slope
    variable body_tnom
    set narrowed [format %.6g [expr {$width - 0.001 - $narrow_slope * max($narrow_width - $width, 0.0)}]]
    set weff "($narrowed + sw_polycd*2e6 + 2*sw_polycd)"
    set rise "(temper - [format %g $body_tnom])"
    return "sw_sky130_fd_pr__res_high_po_rs*[format %.6g [expr {$length + $body_extra}]]/$weff\
        *(1 + tc1sky130_fd_pr__res_generic_pobody*$rise + tc2sky130_fd_pr__res_generic_pobody*$rise*$rise)\
 + $head_ohms*sw_poly_head_res/($weff + $head_extra)"
}

# The resistance of a kit resistor of the netlist, from its model and its
# l (and w for the generic res_high_po).
proc ::finebias::passives::element_expression {model params} {
    set values [dict create]
    foreach {whole key value} [regexp -all -inline {(\w+)=(\S+)} $params] {
        dict set values [string tolower $key] $value
    }
    if {[regexp {^sky130_fd_pr__res_high_po_(\d+)p(\d+)$} $model -> whole fraction]} {
        dict set values w $whole.$fraction
    } elseif {$model ne "sky130_fd_pr__res_high_po"} {
        error "$model is not a res_high_po, whose resistance is known"
    }
    foreach key {w l} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "$model $params: no number for $key"
        }
    }
    return [resistor_expression [dict get $values w] [dict get $values l]]
}
