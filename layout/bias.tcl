# ============================================================================
# bias.tcl    layout of mixer_bias, the interdigitated PMOS mirror
# ============================================================================
#
# XMR (A) and XMO (B) share one generated row, in pairs of fingers round a
# shared drain strip, with a dummy finger on VDD at each end.  The device
# with fewer pairs is spread evenly and mirrored about the centre (the
# reference on a tie), so the pair order is a palindrome:
#   8 + 12 fingers   B A B A B B A B A B
#   8 + 6 fingers    A B A B A B A

namespace eval ::layout::bias {
    variable guard_margin [::layout::u 1.0]   ;# from the n-well to the guard ring
    variable bus_height   [::layout::u 0.4]   ;# metal2 buses
    variable bus_gap      [::layout::u 0.2]   ;# ring to IREF bus, IREF bus to IOUT bus
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

# Draw the cell from the sizes (dict of design/mixer.tcl) and the ranges
# (dict of design/ranges.tcl).  Returns the cell's pins and extent, in the
# cell's coordinates: dict with keys bbox VDD IREF IOUT VSS nwell, and
# iref_tap, the stretch of the IREF bus over which the mixer's IREF wire
# rises.
proc ::layout::bias::build {sizes ranges} {
    variable guard_margin
    variable bus_height
    variable bus_gap

    set pairs [::finebias::design::mirror_order [dict get $sizes mirror_ref_fingers] [dict get $sizes mirror_out_fingers]]
    set fingers [expr {2 * [llength $pairs] + 2}]
    set row [::layout::generate sky130_fd_pr__pfet_01v8_lvt w [dict get $ranges mirror_finger_width] \
        l [dict get $sizes mirror_length] nf $fingers guard 1]

    magic::cellname create mixer_bias
    magic::load mixer_bias
    set ::layout::extent ""

    set dev [::layout::place $row XMIRROR 0 0]
    set ring [::layout::ring_of $dev nsubdiffcont]
    set nwell [dict get $dev bbox]
    ::layout::rect nwell {*}$nwell

    # Strips and gate contacts, left to right
    set strips [lsort -integer -index 0 [::layout::rects $dev pdiffc]]
    set top {}
    set bottom {}
    foreach contact [lsort -integer -index 0 [::layout::rects $dev polycont]] {
        if {[::layout::cy $contact] > 0} {
            lappend top $contact
        } else {
            lappend bottom $contact
        }
    }
    if {[llength $strips] != $fingers + 1 || [llength $top] != $fingers || [llength $bottom] != $fingers} {
        error "the generator drew [llength $strips] strips and [llength $top] + [llength $bottom]\
            gate contacts for $fingers fingers"
    }

    # Bus heights
    lassign $ring rx1 ry1 rx2 ry2
    set vdd_y [list [expr {$ry1 - $bus_height / 2}] [expr {$ry1 + $bus_height / 2}]]
    set iref_y [list [expr {$ry2 + 17 + $bus_gap}] [expr {$ry2 + 17 + $bus_gap + $bus_height}]]
    set iout_y [list [expr {[lindex $iref_y 1] + $bus_gap}] [expr {[lindex $iref_y 1] + $bus_gap + $bus_height}]]
    set step_y [expr {[lindex $iref_y 0] - $bus_gap - 38}]
    set land_y [expr {([lindex $iout_y 0] + [lindex $iout_y 1]) / 2}]

    # Gate bars over the real fingers' contacts
    set bars {}
    foreach side [list $bottom $top] {
        lassign [lindex $side 1] x1 y1
        lassign [lindex $side end-1] - - x2 y2
        set bar [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]]
        ::layout::rect m1 {*}$bar
        lappend bars $bar
    }
    set gate_y1 [lindex $bars 0 1]
    set gate_y2 [lindex $bars 1 3]

    # Strips: the outer and odd ones are sources, the rest A or B drains.
    # The A drain strips reach the gate bars, which makes XMR the diode.
    set sources ""
    for {set j 0} {$j <= $fingers} {incr j} {
        lassign [lindex $strips $j] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set vx1 [expr {$x - 26}]
        set vx2 [expr {$x + 26}]
        ::layout::rect m1 $vx1 [expr {$y1 - 12}] $vx2 [expr {$y2 + 12}]
        ::layout::rect via1 $vx1 $y1 $vx2 $y2
        if {$j == 0} {
            set tap_x $x
        }
        if {$j == 0 || $j == $fingers || $j % 2} {
            ::layout::rect m2 $vx1 [lindex $vdd_y 0] $vx2 [expr {$y2 + 10}]
            set sources [::layout::union $sources [list $vx1 [lindex $vdd_y 0] $vx2 [lindex $vdd_y 1]]]
        } elseif {[lindex $pairs [expr {$j / 2 - 1}]] eq "A"} {
            ::layout::rect m2 $vx1 [expr {$y1 - 10}] $vx2 [lindex $iref_y 1]
            ::layout::rect m1 $vx1 $gate_y1 $vx2 $gate_y2
        } else {
            ::layout::rect m2 $vx1 [expr {$y1 - 10}] $vx2 $step_y
            ::layout::stack m2 m3 $x $step_y
            ::layout::rect m3 [expr {$x - 38}] $step_y [expr {$x + 38}] $land_y
            ::layout::stack m2 m3 $x $land_y
        }
    }

    # Dummies: both gate contacts to the outer strip
    foreach {j finger} [list 0 0 $fingers [expr {$fingers - 1}]] {
        lassign [lindex $strips $j] x1 - x2 -
        set x [expr {($x1 + $x2) / 2}]
        ::layout::rect m1 [expr {$x - 26}] $gate_y1 [expr {$x + 26}] $gate_y2
        foreach side [list $bottom $top] {
            lassign [lindex $side $finger] px1 py1 px2 py2
            ::layout::rect m1 [expr {min($x - 26, $px1 - 12)}] [expr {$py1 - 6}] \
                [expr {max($x + 26, $px2 + 12)}] [expr {$py2 + 6}]
        }
    }

    # Buses, the VDD one over the ring's strap
    set strap [::layout::strap $ring bottom]
    ::layout::via via1 [expr {[lindex $strap 0] + 10}] [expr {$ry1 - 26}] \
        [expr {[lindex $strap 2] - 10}] [expr {$ry1 + 26}]
    set vdd [::layout::union $sources [list [lindex $strap 0] [lindex $vdd_y 0] [lindex $strap 2] [lindex $vdd_y 1]]]
    lassign $vdd bx1 - bx2 -
    set iref [list $bx1 [lindex $iref_y 0] $bx2 [lindex $iref_y 1]]
    set iout [list $bx1 [lindex $iout_y 0] $bx2 [lindex $iout_y 1]]
    foreach bus [list $vdd $iref $iout] {
        ::layout::rect m2 {*}$bus
    }

    # Guard ring, the VSS port
    set guard [::layout::substrate_ring [::layout::grow [::layout::union $nwell $iout] $guard_margin]]
    lassign $guard gx1 gy1 gx2 gy2
    set vss [list [expr {$gx1 + 100}] $gy1 [expr {$gx1 + 300}] [expr {$gy1 + 58}]]

    # Ports
    ::layout::pin mixer_bias VDD m2 $vdd
    ::layout::pin mixer_bias VSS m1 $vss
    ::layout::pin mixer_bias IREF m2 $iref
    ::layout::pin mixer_bias IOUT m2 $iout
    ::layout::ports_drawn mixer_bias

    # Where the mixer may leave the IREF bus upwards: over the first source
    # strip, which stops below the bus, four strips from any metal3 (the
    # mixer's VB rail runs over the right half of the IOUT bus).
    set iref_tap [list [expr {$tap_x - 40}] [lindex $iref_y 0] [expr {$tap_x + 40}] [lindex $iref_y 1]]

    return [dict create bbox $guard nwell $nwell VDD $vdd VSS $vss IREF $iref IOUT $iout iref_tap $iref_tap]
}
