# ============================================================================
# bias.tcl    layout of mixer_bias, the PMOS mirror that feeds the replica
# ============================================================================
#
# XMR (diode, IREF) and XMO (output, IOUT) side by side, each drawn by the
# kit's pfet_01v8_lvt generator with its n+ tap ring; one n-well over both,
# tied to VDD through the rings.  Sources run down on metal2 to the VDD bus
# that lies on the rings' lower sides; drains run up to the IREF and IOUT
# buses; the gates of both join through metal1 bars above and below the
# fingers, and the XMR gate bar climbs to the IREF bus.  A p+ guard ring,
# the VSS port, closes the block.

namespace eval ::layout::bias {
    variable ring_gap     [::layout::u 1.0]   ;# between the two tap rings
    variable guard_margin [::layout::u 1.0]   ;# from the n-well to the guard ring
    variable bus_height   [::layout::u 0.4]   ;# metal2 buses
}

# Draw the cell from the sizes (dict of design/mixer.tcl) and the ranges
# (dict of design/ranges.tcl).  Returns the cell's pins and extent, in the
# cell's coordinates: dict with keys bbox VDD IREF IOUT VSS nwell.
proc ::layout::bias::build {sizes ranges} {
    variable ring_gap
    variable guard_margin
    variable bus_height

    set model sky130_fd_pr__pfet_01v8_lvt
    set w [dict get $ranges mirror_finger_width]
    set l [dict get $sizes mirror_length]
    set ref [::layout::generate $model w $w l $l nf [dict get $sizes mirror_ref_fingers] guard 1]
    set out [::layout::generate $model w $w l $l nf [dict get $sizes mirror_out_fingers] guard 1]

    magic::cellname create mixer_bias
    magic::load mixer_bias
    set ::layout::extent ""

    # XMR at the origin, XMO to its right with ring_gap between the rings.
    set xmr [::layout::place $ref XMR 0 0]
    set rr [::layout::ring_of $xmr nsubdiffcont]
    set local [::layout::ring_of $out nsubdiffcont]
    set x [expr {[lindex $rr 2] + 17 + $ring_gap + 17 - [lindex $local 0]}]
    set xmo [::layout::place $out XMO $x 0]
    set ro [::layout::ring_of $xmo nsubdiffcont]
    if {[lindex $rr 1] != [lindex $ro 1] || [lindex $rr 3] != [lindex $ro 3]} {
        error "the two mirror devices differ in height"
    }

    # One n-well over both devices and the gap between them.
    set nwell [::layout::union [dict get $xmr bbox] [dict get $xmo bbox]]
    ::layout::rect nwell {*}$nwell

    # VDD: straps on the rings' lower sides, under the source bus.
    set ybot [lindex $rr 1]
    set sbus [list [expr {$ybot - $bus_height / 2}] [expr {$ybot + $bus_height / 2}]]
    foreach ring [list $rr $ro] {
        set s [::layout::strap $ring bottom]
        ::layout::via via1 [expr {[lindex $s 0] + 10}] [expr {$ybot - 26}] \
            [expr {[lindex $s 2] - 10}] [expr {$ybot + 26}]
    }

    # Drain buses above the rings' upper sides.
    set dy1 [expr {[lindex $rr 3] + 17 + [::layout::u 0.2]}]
    set dbus [list $dy1 [expr {$dy1 + $bus_height}]]

    # XMR: gate bar left of its ring, reaching up to the IREF bus.
    set gx2 [expr {[lindex $rr 0] - 17 - [::layout::u 0.15]}]
    set gx1 [expr {$gx2 - [::layout::u 0.3]}]
    set r [::layout::mos_wires $xmr [dict create sbus $sbus dbus $dbus \
        gate_x [list $gx1 $gx2] gate_y [list [lindex $dbus 1] [lindex $dbus 1]] \
        dbus_x [list $gx1 $gx2]]]
    ::layout::via via1 [expr {$gx1 + 4}] [expr {$dy1 + 14}] [expr {$gx1 + 56}] [expr {$dy1 + 66}]
    set iref [dict get $r dbus]
    set vdd [dict get $r sbus]

    # XMO: gate bar in the gap between the rings.
    set hx2 [expr {[lindex $ro 0] - 17 - ($ring_gap - [::layout::u 0.3]) / 2}]
    set hx1 [expr {$hx2 - [::layout::u 0.3]}]
    set o [::layout::mos_wires $xmo [dict create sbus $sbus dbus $dbus gate_x [list $hx1 $hx2]]]
    set iout [dict get $o dbus]
    set vdd [::layout::union $vdd [dict get $o sbus]]
    ::layout::rect m2 {*}$vdd

    # Join the two gates: the bars lie at the same heights.
    foreach side {top_bar bottom_bar} {
        set a [dict get $r $side]
        set b [dict get $o $side]
        if {[lindex $a 1] != [lindex $b 1] || [lindex $a 3] != [lindex $b 3]} {
            error "the gate contacts of XMR and XMO lie at different heights"
        }
        ::layout::rect m1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]
    }

    # p+ guard ring round everything, the VSS port.
    set inner [::layout::union $nwell [::layout::union $iref $iout]]
    set inner [::layout::union $inner [dict get $r gate]]
    set guard [::layout::substrate_ring [::layout::grow $inner $guard_margin]]
    lassign $guard gx1 gy1 gx2 gy2
    set vss [list [expr {$gx1 + 100}] $gy1 [expr {$gx1 + 300}] [expr {$gy1 + 58}]]

    # Ports, in the order of the schematic.
    ::layout::pin VDD m2 $vdd 1
    ::layout::pin VSS m1 $vss 2
    ::layout::pin IREF m2 $iref 3
    ::layout::pin IOUT m2 $iout 4

    return [dict create bbox $guard nwell $nwell VDD $vdd VSS $vss IREF $iref IOUT $iout]
}
