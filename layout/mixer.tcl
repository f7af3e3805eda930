# ============================================================================
# mixer.tcl    layout of the mixer block, and the build that writes both cells
# ============================================================================
#
# Floor plan, from the bottom up:
#   RW row     RW1 and RW2 either side of the centre line, lower heads on the
#              block's guard ring, upper heads on the LOP and LON wires.
#   pair quad  the halves of M1 and M2 as a cross-quad (M1A M2A over M2B
#              M1B), each in its own deep n-well with its n-well ring at VDD
#              and a p+ guard ring at VSS.  The right column is the mirror
#              image of the left with IFP, LOP swapped for IFN, LON.  LOP and
#              LON run down the centre channel on metal2 and reach the far
#              wells on metal3; IFP and IFN cross in the channel between the
#              rows.  Source buses carry metal2 to metal4 and join on metal4.
#   G rail     metal3, from the gates of the four halves to RG's lower head
#              and to CIN's top plate.
#   load row   RL1 over the left column and RL2 over the right, lower heads
#              on IFP and IFN.
#   VDD rail   metal3, over the loads' upper heads and the n-well risers.
#   bias row   mixer_bias, its IOUT joined by the VB rail to RG's upper head
#              and by a metal2 riser to the replica XMB, which stands right
#              of the quad, level with its centre line.
# CIN stands to the right of RG.  A p+ guard ring at VSS closes the block.

namespace eval ::layout::mixer {
    variable m_in       [::layout::u 1.0]  ;# p+ tap ring to the n-well ring's inner edge
    variable m_out      [::layout::u 0.6]  ;# n-well ring's outer edge to the guard ring
    variable rail       [::layout::u 0.5]  ;# metal3 rails and metal2 risers
    variable space      [::layout::u 1.0]  ;# clearance between parts
    variable mim_space  [::layout::u 1.6]  ;# a MIM cap to unrelated metal3 (capm.11: 1.34)
    variable quad_space [::layout::u 8.0]  ;# between the deep n-wells of the quad (dnwell.3: 6.3)
    variable ring_hole  [::layout::u 1.03] ;# n-well ring's overlap inside the deep n-well
    variable tap_x      85                 ;# diffusion edge to the tap ring's centre line, across
    variable tap_y      157                ;# and along the fingers
    variable bus_half   150                ;# half height of a source bus
    variable lo_x       80                 ;# LOP at -lo_x, LON at +lo_x
    variable lo_width   100
    variable if_x       250                ;# IFP riser at -if_x, IFN at +if_x
    variable if_lift    160                ;# a bottom drain bus climbs this far out of if_x
    variable cross_step 150                ;# between the two wires of a crossing
}

proc ::layout::mixer::mim {key width length} {
    foreach value [list $width $length] {
        if {$value < 2.0 || $value > 30.0} {
            error "${key}_width x ${key}_length is $width x $length um; one cap_mim_m3_1 is 2 to 30 um a side"
        }
    }
    return [::layout::generate sky130_fd_pr__cap_mim_m3_1 w $width l $length]
}

# Parts of a generated MIM cap, placed: capm, the metal3 plate, the top
# plate's metal4, and the metal4 strip that reaches the bottom plate.
proc ::layout::mixer::mim_parts {dev} {
    set parts [dict create]
    foreach {key type} {capm mimcap plate metal3 top mimcapcontact} {
        set r ""
        foreach part [::layout::rects $dev $type] { set r [::layout::union $r $part] }
        dict set parts $key $r
    }
    dict set parts top [::layout::grow [dict get $parts top] 1]
    set strip ""
    foreach part [::layout::rects $dev via3] { set strip [::layout::union $strip $part] }
    dict set parts strip [::layout::grow $strip 16]
    return $parts
}

# The isolated p-well of a deep n-well over r: the region inside the n-well
# ring.  Checks in the drawn layout that no n-well lies inside it and that
# n-well borders it on all four sides.
proc ::layout::mixer::well_hole {r} {
    variable ring_hole
    set hole [::layout::grow $r -$ring_hole]
    lassign $hole x1 y1 x2 y2
    set probes [list \
        inside $hole \
        left   [list [expr {$x1 - 1}] [expr {$y1 + 10}] $x1 [expr {$y2 - 10}]] \
        right  [list $x2 [expr {$y1 + 10}] [expr {$x2 + 1}] [expr {$y2 - 10}]] \
        bottom [list [expr {$x1 + 10}] [expr {$y1 - 1}] [expr {$x2 - 10}] $y1] \
        top    [list [expr {$x1 + 10}] $y2 [expr {$x2 - 10}] [expr {$y2 + 1}]]]
    foreach {where probe} $probes {
        ::layout::setbox {*}$probe
        magic::select clear
        magic::select area nwell
        set found [expr {"nwell" in [lindex [magic::what -list] 0]}]
        magic::select clear
        if {$found != ($where ne "inside")} {
            error "the n-well ring of the deep n-well at ($r) is not where the hole is reckoned ($where)"
        }
    }
    return $hole
}

# ----------------------------------------------------------------------------
# Rows of fingers with dummies
# ----------------------------------------------------------------------------

# Where the two dummies go against a real device, and the tap ring round the
# three, all relative to the real device's origin.  The dummies share the
# real device's outer strips; a dummy drawn with its gate contact on top only
# sits lower in its own cell, so it is moved up to line up the diffusions.
proc ::layout::mixer::row_geometry {real dummy} {
    variable tap_x
    variable tap_y
    set diffc [expr {[string match *pfet* [dict get $real device]] ? "pdiffc" : "ndiffc"}]
    set strips [lsort -integer -index 0 [::layout::rects $real $diffc]]
    set own [::layout::rects $dummy $diffc]
    if {[llength $strips] < 2 || [llength $own] != 2} {
        error "[dict get $real cell] and [dict get $dummy cell] do not make a row"
    }
    set left [::layout::cx [lindex $strips 0]]
    set right [::layout::cx [lindex $strips end]]
    set pitch [expr {[::layout::cx [lindex $strips 1]] - $left}]
    set half [expr {$pitch / 2}]
    set dy [expr {[::layout::cy [lindex $strips 0]] - [::layout::cy [lindex $own 0]]}]
    set body ""
    foreach r [::layout::rects $real [string range $diffc 0 end-1]] { set body [::layout::union $body $r] }
    set edge [expr {$left - [lindex $body 0]}]
    set ring [list [expr {$left - $pitch - $edge - $tap_x}] [expr {[lindex $body 1] - $tap_y}] \
        [expr {$right + $pitch + $edge + $tap_x}] [expr {[lindex $body 3] + $tap_y}]]
    return [dict create left [expr {$left - $half}] right [expr {$right + $half}] dy $dy ring $ring]
}

# Place the real device at (x, y) and a dummy at each end.  Returns the row:
# real, dummies (left, right) and ring (tap ring centre lines).
proc ::layout::mixer::row {real dummy name x y} {
    set g [row_geometry $real $dummy]
    set placed [::layout::place $real $name $x $y]
    set dy [dict get $g dy]
    set left [::layout::place $dummy ${name}_DL [expr {$x + [dict get $g left]}] [expr {$y + $dy}]]
    set right [::layout::place $dummy ${name}_DR [expr {$x + [dict get $g right]}] [expr {$y + $dy}]]
    return [dict create real $placed dummies [list $left $right] \
        ring [::layout::shift [dict get $g ring] $x $y]]
}

# Strips, gates and dummies of a row.  Real strips alternate source and drain
# from the left, source first; each dummy's outer strip and gate join the
# strip it shares, so every dummy is shorted.  Source strips run down on
# metal2 to the source bus and drain strips up to the drain bus.  The upper
# gate contacts of the real fingers are strapped together; the lower ones
# carry the gate out to the left, under the left dummy, which has no lower
# contact.
#
# opts: sbus {y1 y2}, dbus {y1 y2}, gate_x {x1 x2}, and optionally
#       gate_y {y1 y2}, sbus_x {x1 x2}, dbus_x {x1 x2}.
# Returns a dict: sbus, dbus, gate, bottom_bar.
proc ::layout::mixer::row_wires {row opts} {
    set real [dict get $row real]
    lassign [dict get $row dummies] dleft dright
    set diffc [expr {[string match *pfet* [dict get $real device]] ? "pdiffc" : "ndiffc"}]
    set strips [lsort -integer -index 0 [::layout::rects $real $diffc]]
    set outer_left [lindex [lsort -integer -index 0 [::layout::rects $dleft $diffc]] 0]
    set outer_right [lindex [lsort -integer -index 0 [::layout::rects $dright $diffc]] end]
    set last_is_drain [expr {([llength $strips] - 1) % 2}]

    # strip -> source (0) or drain (1)
    set kinds [list $outer_left 0]
    set k 0
    foreach s $strips {
        lappend kinds $s [expr {$k % 2}]
        incr k
    }
    lappend kinds $outer_right $last_is_drain

    lassign [dict get $opts sbus] sy1 sy2
    lassign [dict get $opts dbus] dy1 dy2
    set sources ""
    set drains ""
    foreach {s kind} $kinds {
        lassign $s x1 y1 x2 y2
        set c [expr {($x1 + $x2) / 2}]
        set vx1 [expr {$c - 26}]
        set vx2 [expr {$vx1 + 52}]
        ::layout::rect m1 $vx1 [expr {$y1 - 12}] $vx2 [expr {$y2 + 12}]
        ::layout::rect via1 $vx1 $y1 $vx2 $y2
        if {$kind == 0} {
            ::layout::rect m2 $vx1 $sy1 $vx2 [expr {$y2 + 10}]
            set sources [::layout::union $sources [list $vx1 $sy1 $vx2 $sy2]]
        } else {
            ::layout::rect m2 $vx1 [expr {$y1 - 10}] $vx2 $dy2
            set drains [::layout::union $drains [list $vx1 $dy1 $vx2 $dy2]]
        }
    }
    foreach {key bus} {sbus_x sources dbus_x drains} {
        if {[dict exists $opts $key]} {
            lassign [dict get $opts $key] bx1 bx2
            set $bus [::layout::union [set $bus] [list $bx1 [lindex [set $bus] 1] $bx2 [lindex [set $bus] 3]]]
        }
    }
    ::layout::rect m2 {*}$sources
    if {$drains ne ""} {
        ::layout::rect m2 {*}$drains
    }

    # Gate bars of the real fingers
    lassign [dict get $real origin] ox oy
    set top ""
    set bottom ""
    foreach p [::layout::rects $real polycont] {
        set pad [list [expr {[lindex $p 0] - 12}] [expr {[lindex $p 1] - 6}] \
            [expr {[lindex $p 2] + 12}] [expr {[lindex $p 3] + 6}]]
        if {[::layout::cy $p] > $oy} {
            set top [::layout::union $top $pad]
        } else {
            set bottom [::layout::union $bottom $pad]
        }
    }
    if {$top eq "" || $bottom eq ""} {
        error "[dict get $real cell] lacks gate contacts at one end"
    }
    # One finger's strap alone is under the least metal1 area (m1.6)
    set least [expr {3400 / [::layout::width $top] + 1}]
    if {[::layout::height $top] < $least} {
        lset top 3 [expr {[lindex $top 1] + $least}]
    }
    ::layout::rect m1 {*}$top
    lassign [dict get $opts gate_x] gx1 gx2
    set bottom [::layout::union $bottom [list $gx1 [lindex $bottom 1] $gx2 [lindex $bottom 3]]]
    ::layout::rect m1 {*}$bottom
    set gate [list $gx1 [lindex $bottom 1] $gx2 [lindex $bottom 3]]
    if {[dict exists $opts gate_y]} {
        lassign [dict get $opts gate_y] gy1 gy2
        set gate [::layout::union $gate [list $gx1 $gy1 $gx2 $gy2]]
    }
    ::layout::rect m1 {*}$gate

    # Dummy gates onto their outer strips
    foreach dummy [list $dleft $dright] s [list $outer_left $outer_right] {
        set p [lindex [::layout::rects $dummy polycont] 0]
        set pad [list [expr {[lindex $p 0] - 12}] [expr {[lindex $p 1] - 6}] \
            [expr {[lindex $p 2] + 12}] [expr {[lindex $p 3] + 6}]]
        set c [::layout::cx $s]
        ::layout::rect m1 {*}[::layout::union $pad [list [expr {$c - 26}] [lindex $pad 1] [expr {$c + 26}] [lindex $pad 3]]]
        ::layout::rect m1 [expr {$c - 26}] [lindex $s 3] [expr {$c + 26}] [lindex $pad 3]
    }
    return [dict create sbus $sources dbus $drains gate $gate bottom_bar $bottom]
}

# The p+ tap ring of a row, its p-well, and metal1 over the ring.  The lower
# gate bar leaves across the left side, so the left strap starts above it.
proc ::layout::mixer::tap_ring {ring bottom_bar} {
    ::layout::setbox {*}$ring
    sky130::subconn_guard_draw
    ::layout::rect pwell {*}[::layout::grow $ring 53]
    lassign $ring x1 y1 x2 y2
    foreach side {bottom top right} { ::layout::strap $ring $side }
    set from [expr {[lindex $bottom_bar 3] + 60}]
    ::layout::via mcon [expr {$x1 - 17}] [expr {$from + 12}] [expr {$x1 + 17}] [expr {$y2 - 60}]
    ::layout::hbar m1 [expr {$x1 - 29}] [expr {$x2 + 29}] $y1 58
    ::layout::hbar m1 [expr {$x1 - 29}] [expr {$x2 + 29}] $y2 58
    ::layout::vbar m1 [expr {$y1 - 29}] [expr {$y2 + 29}] $x2 58
    ::layout::vbar m1 $from [expr {$y2 + 29}] $x1 58
}

# ----------------------------------------------------------------------------
# Pair quad
# ----------------------------------------------------------------------------

# The deep n-well of a half drawn at the origin, from the row geometry.
proc ::layout::mixer::half_well {real dummy} {
    variable m_in
    return [::layout::grow [dict get [row_geometry $real $dummy] ring] [expr {17 + $m_in + 206}]]
}

# One half of a pair device at (x, y): the row in its deep n-well with the
# n-well ring, the p+ guard ring, a source bus of metal2 to metal4 on the
# guard ring's lower side and a drain bus above the guard ring.  The drain
# bus reaches out to the right as far as reach.
proc ::layout::mixer::half_block {real dummy name x y reach} {
    variable m_out
    variable m_in
    variable bus_half
    set row [row $real $dummy $name $x $y]
    set pr [dict get $row ring]
    set dnw [::layout::grow $pr [expr {17 + $m_in + 206}]]
    set nring [::layout::deep_nwell $dnw]
    ::layout::strap $nring top
    set vring [::layout::grow $dnw [expr {80 + $m_out + 17}]]
    set outer [::layout::substrate_ring $vring]

    set sy [lindex $vring 1]
    set dy1 [expr {[lindex $outer 3] + [::layout::u 0.3]}]
    set gx2 [expr {[lindex $pr 0] - 17 - 30}]
    set gx1 [expr {$gx2 - 80}]
    set w [row_wires $row [dict create \
        sbus [list [expr {$sy - $bus_half}] [expr {$sy + $bus_half}]] \
        dbus [list $dy1 [expr {$dy1 + [::layout::u 0.5]}]] \
        gate_x [list $gx1 $gx2] dbus_x [list $x $reach]]]
    tap_ring $pr [dict get $w bottom_bar]

    # Source bus down to the guard ring, and up to metal4
    set sb [dict get $w sbus]
    ::layout::via via1 [expr {[lindex $sb 0] + 10}] [expr {$sy - 26}] [expr {[lindex $sb 2] - 10}] [expr {$sy + 26}]
    ::layout::via via2 {*}[::layout::grow $sb -10]
    ::layout::via via3 {*}[::layout::grow $sb -10]

    # Gate up to metal3
    set gx [::layout::cx [dict get $w gate]]
    set gy [::layout::cy [dict get $w bottom_bar]]
    ::layout::stack m1 m3 $gx $gy

    # VDD via near the left end of the n-well ring's upper side
    set vx [expr {[lindex $nring 0] + 126}]
    set vy [lindex $nring 3]
    ::layout::via via1 [expr {$vx - 26}] [expr {$vy - 26}] [expr {$vx + 26}] [expr {$vy + 26}]

    return [dict create dnwell $dnw vring $vring outer $outer sbus $sb dbus [dict get $w dbus] \
        gate [list $gx $gy] tap [list [lindex $pr 2] [::layout::cy $pr]] vdd [list $vx $vy] centre $x]
}

# One column of the quad, top half over bottom half, drawn in the left
# column's coordinates; the right column is the same call under the mirror.
# Joins the two halves' gates on a metal3 riser up to y_g and their n-well
# rings on a metal2 riser up to y_vdd; both risers are drawn later, once the
# rails are placed, from what this returns.
proc ::layout::mixer::column {real dummy names x y_top y_bottom} {
    variable if_x
    variable if_lift
    lassign $names top_name bottom_name
    set top [half_block $real $dummy $top_name $x $y_top [expr {-$if_x + 40}]]
    set bottom [half_block $real $dummy $bottom_name $x $y_bottom [expr {-$if_x - $if_lift + 40}]]
    return [dict create top $top bottom $bottom]
}

# Mirror a point or rectangle of the left column into the right one.
proc ::layout::mixer::flip {r} {
    if {[llength $r] == 2} {
        return [list [expr {-[lindex $r 0]}] [lindex $r 1]]
    }
    lassign $r x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# Right column's halves in drawn coordinates.
proc ::layout::mixer::flipped {half} {
    set moved [dict create]
    dict for {key value} $half {
        if {$key eq "centre"} {
            dict set moved $key [expr {-$value}]
        } else {
            dict set moved $key [flip $value]
        }
    }
    return $moved
}

# The LO and IF wiring of the quad, in drawn coordinates.  Each crossing uses
# two heights cross_step apart, so that each net's path is its partner's
# mirror image except for that step.
proc ::layout::mixer::quad_wires {tl bl tr br y_low} {
    variable lo_x
    variable lo_width
    variable if_x
    variable if_lift
    variable cross_step
    set lw [expr {$lo_width / 2}]

    # LO: down the centre channel, across on metal3 to the far wells
    lassign [dict get $tl tap] tlx tly
    lassign [dict get $br tap] brx bry
    lassign [dict get $tr tap] trx try
    lassign [dict get $bl tap] blx bly
    set half_step [expr {$cross_step / 2}]
    foreach net {LOP LON} sense {-1 1} near_tap [list [list $tlx $tly] [list $trx $try]] \
        far_tap [list [list $brx [expr {$bry - $half_step}]] [list $blx [expr {$bly + $half_step}]]] {
        set x [expr {$sense * $lo_x}]
        lassign $near_tap nx ny
        lassign $far_tap fx fy
        ::layout::rect m2 [expr {$x - $lw}] $y_low [expr {$x + $lw}] [expr {$ny + 38}]
        foreach {tx ty} [list $nx $ny $fx $fy] {
            ::layout::stack m2 m3 $x $ty
            ::layout::stack m1 m3 $tx $ty
            ::layout::rect m3 [expr {min($x, $tx)}] [expr {$ty - 40}] [expr {max($x, $tx)}] [expr {$ty + 40}]
        }
    }

    # IF: each bottom drain bus climbs to metal3, crosses the centre line and
    # drops onto the riser that runs up to the other column's top drain bus
    set y_b [::layout::cy [dict get $bl dbus]]
    set y_cross [expr {$y_b + 200}]
    foreach sense {-1 1} bottom [list $bl $br] top [list $tr $tl] step [list 0 $cross_step] {
        set lift_x [expr {$sense * ($if_x + $if_lift)}]
        set drop_x [expr {-$sense * $if_x}]
        set y [expr {$y_cross + $step}]
        ::layout::stack m2 m3 $lift_x $y_b
        ::layout::rect m3 [expr {$lift_x - 40}] $y_b [expr {$lift_x + 40}] [expr {$y + 40}]
        ::layout::rect m3 [expr {min($lift_x, $drop_x) - 40}] [expr {$y - 40}] [expr {max($lift_x, $drop_x) + 40}] [expr {$y + 40}]
        ::layout::stack m2 m3 $drop_x $y
        ::layout::rect m2 [expr {$drop_x - 40}] [expr {$y - 38}] [expr {$drop_x + 40}] [lindex [dict get $top dbus] 3]
    }

    # VSS: the four source buses joined on metal4 along each row and down
    # the centre line
    set spine_top [lindex [dict get $tl sbus] 3]
    set spine_bottom [lindex [dict get $bl sbus] 1]
    set metal4 {}
    foreach left [list $tl $bl] right [list $tr $br] {
        set sl [dict get $left sbus]
        set sr [dict get $right sbus]
        set row [list [lindex $sl 0] [lindex $sl 1] [lindex $sr 2] [lindex $sl 3]]
        ::layout::rect m4 {*}$row
        lappend metal4 $row
    }
    set spine [list -150 $spine_bottom 150 $spine_top]
    ::layout::rect m4 {*}$spine
    lappend metal4 $spine
    return $metal4
}
# A diode-connected row (the replica) at (x, y) in a p+ tap ring at VSS:
# drains up to a drain bus that the gate bar joins, sources down to a source
# bus on the ring's lower side that reaches out to the right by reach.
# Returns the drain bus and the source bus.
proc ::layout::mixer::diode_row {real dummy name x y reach} {
    set g [row_geometry $real $dummy]
    set pr [::layout::shift [dict get $g ring] $x $y]
    set ybot [lindex $pr 1]
    set dy1 [expr {[lindex $pr 3] + 17 + 40}]
    set gx2 [expr {[lindex $pr 0] - 17 - 50}]
    set gx1 [expr {$gx2 - 60}]
    set row [row $real $dummy $name $x $y]
    set w [row_wires $row [dict create \
        sbus [list [expr {$ybot - 40}] [expr {$ybot + 40}]] \
        dbus [list $dy1 [expr {$dy1 + 80}]] \
        gate_x [list $gx1 $gx2] gate_y [list [expr {$dy1 + 80}] [expr {$dy1 + 80}]] \
        dbus_x [list $gx1 $gx2] sbus_x [list [lindex $pr 0] [expr {[lindex $pr 2] + $reach}]]]]
    tap_ring $pr [dict get $w bottom_bar]
    ::layout::via via1 [expr {[lindex $pr 0] + 70}] [expr {$ybot - 26}] [expr {[lindex $pr 2] - 70}] [expr {$ybot + 26}]
    ::layout::via via1 [expr {$gx1 + 4}] [expr {$dy1 + 14}] [expr {$gx1 + 56}] [expr {$dy1 + 66}]
    return [list [dict get $w dbus] [dict get $w sbus] $pr]
}

# ----------------------------------------------------------------------------
# Supply plates, pins on the outline, prBoundary
# ----------------------------------------------------------------------------
# The block is a hard macro: its LEF view blocks the whole outline on every
# layer, so each pin must lie on the outline.  Metal5, the one layer above
# the cell's own wiring, carries the supplies as two plates that reach the
# outline: VSS over the lower part of the block and VDD over the upper part
# as far right as CIN.
# The sign-off drives each supply at one point of its pin, and a band round
# the outline 2 um wide is 6 ohm from end to end, so the supplies are plates
# rather than a band.  The plates leave the G rail and CIN uncovered, since
# metal5 over them would load the gate.  Metal5 is used rather than metal4
# so that the signal leads can leave under the plates on metal4, metal3 and
# metal2.  The leads take the shortest way out that crosses no other net on
# its layer:
#   LOP, LON   metal2 straight down from the well resistors' heads
#   IFP, IFN   metal4 straight up from the load risers, over mixer_bias
#   IREF       metal4 straight up from the left end of mixer_bias's IREF bus
#   RF         metal3 from CIN's bottom plate to the right side

namespace eval ::layout::mixer {
    variable band_width [::layout::u 2.0]   ;# guard ring centre line to the outline, times two
    variable band_gap   [::layout::u 1.6]   ;# between the plates and round CIN (met5.2)
    variable pin_depth  [::layout::u 1.0]   ;# a signal pin, from the outline inwards
}

# guard: the block's guard ring centre lines; leads: net -> the rectangle
# where its lead starts; vdd_rail: the metal3 VDD rail; spine_bottom: the
# lower end of the metal4 VSS spine on the centre line; vss_m4: the metal4
# rows and spine of the source buses; g_top: the upper edge of the G rail;
# keepout: CIN.
proc ::layout::mixer::edge {guard leads vdd_rail spine_bottom vss_m4 g_top keepout} {
    variable band_width
    variable band_gap
    variable pin_depth
    set w $band_width

    # The outline on the 10 nm grid of Magic's FIXED_BBOX, half a band
    # outside the guard ring's centre line.
    lassign [::layout::grow $guard [expr {$w / 2}]] x1 y1 x2 y2
    set outline [list [expr {$x1 - ($x1 % 2)}] [expr {$y1 - ($y1 % 2)}] \
        [expr {$x2 + ($x2 % 2)}] [expr {$y2 + ($y2 % 2)}]]
    lassign $outline bx1 by1 bx2 by2
    # The VSS plate stops short of CIN where CIN reaches below the middle.
    lassign [::layout::grow $keepout $band_gap] kx1 ky1 kx2 ky2
    set mid [expr {($by1 + $by2) / 2}]
    set low [expr {min($mid - $band_gap / 2, $ky1)}]
    set high [expr {max($low, $g_top) + $band_gap}]
    if {$low <= $by1} {
        error "CIN reaches down to [::layout::um [lindex $keepout 1]] um, leaving no room for the VSS plate"
    }

    # VSS: the source rows either side of the spine, the spine between the
    # rows and down to the guard ring, and the guard ring's lower corners.
    # The via4 fields stay apart, so that Magic cuts each on its own.
    lassign $guard gx1 gy1 gx2 gy2
    lassign [lsort -integer -index 1 [lrange $vss_m4 0 1]] bottom_row top_row
    foreach row [list $bottom_row $top_row] {
        lassign $row rx1 ry1 rx2 ry2
        ::layout::via via4 [expr {$rx1 + 32}] [expr {$ry1 + 32}] -250 [expr {$ry2 - 32}]
        ::layout::via via4 250 [expr {$ry1 + 32}] [expr {$rx2 - 32}] [expr {$ry2 - 32}]
    }
    ::layout::via via4 -118 [expr {[lindex $bottom_row 3] + 100}] 118 [expr {[lindex $top_row 1] - 100}]
    ::layout::rect m4 -150 [expr {$gy1 - 118}] 150 $spine_bottom
    ::layout::via via4 -118 [expr {$gy1 - 118}] 118 [expr {$spine_bottom - 100}]
    foreach x [list $gx1 $gx2] {
        ::layout::stack m1 m5 $x $gy1
        ::layout::rect m3 [expr {$x - 50}] [expr {$gy1 - 50}] [expr {$x + 50}] [expr {$gy1 + 50}]
    }

    # VDD: the left end of the VDD rail, carried out to the plate
    set vy [::layout::cy $vdd_rail]
    if {$vy - 160 < $high} {
        error "the VDD rail at [::layout::um $vy] um lies below the VDD plate"
    }
    ::layout::rect m3 $gx1 [lindex $vdd_rail 1] [lindex $vdd_rail 0] [lindex $vdd_rail 3]
    ::layout::stack m3 m5 $gx1 $vy

    # Signal leads
    foreach net {LOP LON} {
        lassign [dict get $leads $net] x1 - x2 y2
        ::layout::rect m2 $x1 $by1 $x2 $y2
        ::layout::pin mixer $net m2 [list $x1 $by1 $x2 [expr {$by1 + $pin_depth}]]
    }
    foreach net {IFP IFN IREF} {
        set lead [dict get $leads $net]
        set x [::layout::cx $lead]
        set y [::layout::cy $lead]
        ::layout::stack m2 m4 $x $y
        ::layout::rect m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
        ::layout::rect m4 [expr {$x - 40}] [expr {$y - 42}] [expr {$x + 40}] $by2
        ::layout::pin mixer $net m4 [list [expr {$x - 40}] [expr {$by2 - $pin_depth}] [expr {$x + 40}] $by2]
    }
    lassign [dict get $leads RF] x1 y1 - y2
    ::layout::rect m3 $x1 $y1 $bx2 $y2
    ::layout::pin mixer RF m3 [list [expr {$bx2 - $pin_depth}] $y1 $bx2 $y2]

    # Plates, labelled after the signal pins that they cover, since Magic
    # gives a port's class to the first label under the box
    ::layout::pin mixer VSS m5 [list $bx1 $by1 $bx2 $low]
    ::layout::pin mixer VDD m5 [list $bx1 $high $kx1 $by2]

    ::layout::boundary $outline
}

# Draw the mixer cell; bias is what ::layout::bias::build returned.  Returns
# the isolated p-wells as a dict: lop, lon -> list of rectangles.
proc ::layout::mixer::build {sizes ranges bias} {
    variable rail
    variable space
    variable mim_space
    variable quad_space
    variable lo_x
    variable lo_width
    dict with sizes {}
    set finger [dict get $ranges finger_width]
    set nfet sky130_fd_pr__nfet_01v8
    set half [expr {$rail / 2}]
    if {$cfb_width > 0} {
        error "cfb_width is $cfb_width; the cross-quad floor plan has no place for CFB1 and CFB2"
    }

    set fingers [expr {$pair_fingers / 2}]
    set pair [::layout::generate $nfet w $finger l $pair_length nf $fingers guard 0]
    set dummy [::layout::generate $nfet w $finger l $pair_length nf 1 guard 0 botc 0]
    set replica [::layout::generate $nfet w $finger l $pair_length nf $replica_fingers guard 0]
    set rl_dev [::layout::generate [::finebias::emit::resistor_model load_width $load_width] \
        w $load_width l $load_length guard 1]
    set rw_dev [::layout::generate [::finebias::emit::resistor_model well_res_width $well_res_width] \
        w $well_res_width l $well_res_length guard 1]
    set rg_dev [::layout::generate [::finebias::emit::resistor_model gate_res_width $gate_res_width] \
        w $gate_res_width l $gate_res_length guard 1]
    set cin_dev [mim cin $cin_width $cin_length]

    magic::cellname create mixer
    magic::load mixer
    set ::layout::extent ""

    # ------------------------------------------------------------------
    # Pair quad, centred on the origin
    # ------------------------------------------------------------------
    set well [half_well $pair $dummy]
    set x [expr {-$quad_space / 2 - [lindex $well 2]}]
    set y_top [expr {$quad_space / 2 - [lindex $well 1]}]
    set y_bottom [expr {-$quad_space / 2 - [lindex $well 3]}]
    set left [column $pair $dummy {XM1A XM2B} $x $y_top $y_bottom]
    set ::layout::mirror 1
    set right [column $pair $dummy {XM2A XM1B} $x $y_top $y_bottom]
    set ::layout::mirror 0
    set tl [dict get $left top]
    set bl [dict get $left bottom]
    set tr [flipped [dict get $right top]]
    set br [flipped [dict get $right bottom]]

    # Well resistors below the quad, either side of the centre line
    set low_edge [expr {[lindex [dict get $bl sbus] 1] - $space}]
    lassign [::layout::heads $rw_dev] rw_low rw_high
    set rw_half [expr {-[lindex [dict get $rw_dev bbox] 0]}]
    set rw_y [expr {$low_edge - [lindex [dict get $rw_dev bbox] 3]}]
    set rw_x [expr {$lo_x + $lo_width / 2 + $space + $rw_half}]
    set rws {}
    set leads [dict create]
    foreach sense {-1 1} name {XRW1 XRW2} net {LOP LON} {
        set rw [::layout::place $rw_dev $name [expr {$sense * $rw_x}] $rw_y]
        lassign [::layout::heads $rw] low high
        set hy [::layout::cy $high]
        ::layout::stack m1 m2 [::layout::cx $high] $hy
        set lx [expr {$sense * $lo_x}]
        ::layout::rect m2 [expr {min($lx, [::layout::cx $high])}] [expr {$hy - 40}] \
            [expr {max($lx, [::layout::cx $high])}] [expr {$hy + 40}]
        set lead [list [expr {$lx - $lo_width / 2}] [expr {$hy - 40}] [expr {$lx + $lo_width / 2}] [expr {$hy + 160}]]
        ::layout::rect m2 {*}$lead
        dict set leads $net $lead
        lappend rws $rw
    }
    set y_low [expr {[::layout::cy [lindex [::layout::heads [lindex $rws 0]] 1]] - 40}]
    set vss_m4 [quad_wires $tl $bl $tr $br $y_low]

    # ------------------------------------------------------------------
    # G rail, load row, VDD rail
    # ------------------------------------------------------------------
    set y_g [expr {[lindex [dict get $tl dbus] 3] + $space + $half}]
    set row_bottom [expr {$y_g + $half + $space}]
    set loads {}
    foreach top [list $tl $tr] name {XRL1 XRL2} net {IFP IFN} {
        set ox [dict get $top centre]
        set rl [::layout::place $rl_dev $name $ox [expr {$row_bottom - [lindex [dict get $rl_dev bbox] 1]}]]
        lassign [::layout::heads $rl] low high
        set ly [::layout::cy $low]
        ::layout::stack m1 m2 $ox $ly
        set dbus [dict get $top dbus]
        ::layout::rect m2 [expr {$ox - 50}] [lindex $dbus 1] [expr {$ox + 50}] $ly
        set lead [list [expr {$ox - 50}] [lindex $dbus 3] [expr {$ox + 50}] [expr {[lindex $dbus 3] + 100}]]
        ::layout::rect m2 {*}$lead
        dict set leads $net $lead
        lappend loads $rl
    }
    set row_top [expr {$row_bottom + [::layout::height [dict get $rl_dev bbox]]}]
    set y_vdd [expr {max([::layout::cy [lindex [::layout::heads [lindex $loads 0]] 1]], \
        $row_top + $mim_space + $half)}]
    set vdd_x {}
    set load_heads {}
    foreach rl $loads {
        set high [lindex [::layout::heads $rl] 1]
        set x [lindex [dict get $rl origin] 0]
        set cut [::layout::grow $high -10]
        ::layout::via via1 {*}$cut
        ::layout::via via2 {*}$cut
        ::layout::rect m3 [lindex $high 0] [lindex $high 1] [lindex $high 2] $y_vdd
        lappend vdd_x $x
        lappend load_heads $high
    }

    # n-well rings up to the VDD rail, gates up to the G rail
    set g_x {}
    foreach top [list $tl $tr] bottom [list $bl $br] {
        lassign [dict get $bottom vdd] vx vy
        ::layout::rect m2 [expr {$vx - 40}] [expr {$vy - 36}] [expr {$vx + 40}] $y_vdd
        ::layout::stack m2 m3 $vx $y_vdd
        lappend vdd_x $vx
        lassign [dict get $bottom gate] gx gy
        ::layout::rect m3 [expr {$gx - 40}] [expr {$gy - 38}] [expr {$gx + 40}] [expr {$y_g + $half}]
        lappend g_x $gx
    }

    # ------------------------------------------------------------------
    # Bias row: mixer_bias, then the replica to its right
    # ------------------------------------------------------------------
    set bias_y [expr {$y_vdd + $half + $space - [lindex [dict get $bias bbox] 1]}]
    set bias_x [expr {[lindex [dict get $tl outer] 0] - [lindex [dict get $bias bbox] 0]}]
    ::layout::setbox $bias_x $bias_y $bias_x $bias_y
    magic::getcell mixer_bias child 0 0 parent ${bias_x}i ${bias_y}i
    magic::identify XBIAS
    set placed [dict create]
    dict for {key r} $bias {
        dict set placed $key [::layout::shift $r $bias_x $bias_y]
    }
    ::layout::covers [dict get $placed bbox]

    set bv [dict get $placed VDD]
    set bvx [expr {[lindex $bv 0] + 50}]
    ::layout::rect m2 [expr {$bvx - 40}] $y_vdd [expr {$bvx + 40}] [lindex $bv 3]
    ::layout::stack m2 m3 $bvx $y_vdd
    lappend vdd_x $bvx
    set vdd_rail [list [expr {[tcl::mathfunc::min {*}$vdd_x] - 40}] [expr {$y_vdd - $half}] \
        [expr {[tcl::mathfunc::max {*}$vdd_x] + 40}] [expr {$y_vdd + $half}]]
    ::layout::rect m3 {*}$vdd_rail
    dict set leads IREF [dict get $placed iref_tap]

    # The loads' current leaves the rail through stacks up to the VDD
    # plate, so the rail is widened down over the upper heads, as far
    # either side of the centre line, and tied beside each IF lead, which
    # rises on metal4 through the middle of its load.
    set reach [expr {max(-[lindex $vdd_rail 0], [lindex $vdd_rail 2])}]
    set rail_plate [list -$reach [tcl::mathfunc::min {*}[lmap head $load_heads {lindex $head 1}]] \
        $reach [lindex $vdd_rail 3]]
    ::layout::rect m3 {*}$rail_plate
    set ties {}
    set from [lindex $rail_plate 0]
    foreach x [lsort -integer [lmap rl $loads {lindex [dict get $rl origin] 0}]] {
        lappend ties [list $from [expr {$x - 140}]]
        set from [expr {$x + 140}]
    }
    lappend ties [list $from [lindex $rail_plate 2]]
    lassign $rail_plate - py1 - py2
    foreach tie $ties {
        lassign $tie tx1 tx2
        if {$tx2 - $tx1 < 236} {
            error "no room for a VDD tie between [::layout::um $tx1] and [::layout::um $tx2] um"
        }
        ::layout::via via3 [expr {$tx1 + 10}] [expr {$py1 + 10}] [expr {$tx2 - 10}] [expr {$py2 - 10}]
        ::layout::via via4 $tx1 $py1 $tx2 $py2
    }

    # Replica beside the quad, level with its centre line
    set iout [dict get $placed IOUT]
    set g [row_geometry $replica $dummy]
    set ring [dict get $g ring]
    set left [expr {[lindex $ring 0] - 17 - 50 - 60 - 10}]
    set mx [expr {[lindex [dict get $tr outer] 2] + $space - $left}]
    lassign [diode_row $replica $dummy XMB $mx 0 [::layout::u 0.8]] mbus msbus mring
    set mb_right [expr {[lindex $mring 2] + 29}]

    # ------------------------------------------------------------------
    # RG, VB rail, CIN
    # ------------------------------------------------------------------
    lassign [::layout::heads $rg_dev] rg_low rg_high
    set rg_half [expr {-[lindex [dict get $rg_dev bbox] 0]}]
    set quad_right [lindex [dict get $tr outer] 2]
    set bias_right [lindex [dict get $placed bbox] 2]
    set rg_x [expr {max($quad_right + $space + $rg_half, $mb_right + [::layout::u 0.8] + 2 * $space + $rg_half,
        $bias_right + 2 * $space + $rg_half)}]
    set rg [::layout::place $rg_dev XRG $rg_x [expr {$y_g - [::layout::cy $rg_low]}]]
    lassign [::layout::heads $rg] low high
    ::layout::stack m1 m3 [::layout::cx $low] $y_g

    set y_vb [::layout::cy $iout]
    set jx [expr {$rg_x - $rg_half - $space}]
    set hy [::layout::cy $high]
    ::layout::stack m2 m3 [::layout::cx $iout] $y_vb

    # The replica's riser stops below mixer_bias and meets the jog on
    # metal3 in the gap over the VDD rail, since the cell's own buses are
    # metal2.
    set vx [expr {[lindex $mbus 2] - 40}]
    set y_under [expr {[lindex [dict get $placed bbox] 1] - $space / 2}]
    ::layout::rect m2 [expr {$vx - 40}] [lindex $mbus 1] [expr {$vx + 40}] $y_under
    ::layout::stack m2 m3 $vx $y_under
    ::layout::rect m3 [expr {$vx - 40}] [expr {$y_under - 40}] [expr {$jx + 40}] [expr {$y_under + 40}]
    ::layout::stack m1 m3 [::layout::cx $high] $hy
    ::layout::rect m3 [expr {[::layout::cx $iout] - 40}] [expr {$y_vb - $half}] [expr {$jx + 40}] [expr {$y_vb + $half}]
    ::layout::rect m3 [expr {$jx - 40}] [expr {min($y_vb, $hy, $y_under) - 40}] [expr {$jx + 40}] [expr {max($y_vb, $hy) + 40}]
    ::layout::rect m3 [expr {$jx - 40}] [expr {$hy - 40}] [::layout::cx $high] [expr {$hy + 40}]
    ::layout::setbox [expr {$jx - 40}] [expr {$y_vb - $half}] [expr {$jx + 40}] [expr {$y_vb + $half}]
    magic::label VB c m3

    set g_end [expr {$rg_x + $rg_half + $space}]
    set local [mim_parts $cin_dev]
    set cx1 [expr {$g_end + $mim_space}]
    set cy1 [expr {$y_g - min([::layout::u 2.0], [::layout::height [dict get $local capm]] / 2)}]
    set cin [::layout::place $cin_dev XCIN [expr {$cx1 - [lindex [dict get $local capm] 0]}] \
        [expr {$cy1 - [lindex [dict get $local capm] 1]}]]
    set parts [mim_parts $cin]
    set top [dict get $parts top]
    ::layout::stack m3 m4 [expr {$g_end - 40}] $y_g
    ::layout::rect m4 [expr {$g_end - 80}] [expr {$y_g - 60}] [expr {[lindex $top 0] + 200}] [expr {$y_g + 60}]
    set strip [dict get $parts strip]
    set plate [dict get $parts plate]
    dict set leads RF [list [expr {[lindex $plate 2] - 100}] [expr {[::layout::cy $strip] - 50}] \
        [lindex $plate 2] [expr {[::layout::cy $strip] + 50}]]

    set g_rail [list [expr {[tcl::mathfunc::min {*}$g_x] - 40}] [expr {$y_g - $half}] $g_end [expr {$y_g + $half}]]
    ::layout::rect m3 {*}$g_rail
    ::layout::setbox [expr {[lindex $g_rail 0] + 20}] [lindex $g_rail 1] [expr {[lindex $g_rail 0] + 120}] [lindex $g_rail 3]
    magic::label G c m3

    # ------------------------------------------------------------------
    # Guard ring round the block; well resistors and replica onto it
    # ------------------------------------------------------------------
    set ring [::layout::grow $::layout::extent [expr {$space + 29}]]
    set outer [::layout::substrate_ring $ring]
    foreach b [list $bl $br] {
        set x [expr {[::layout::cx [dict get $b sbus]] - 50}]
        ::layout::rect m1 $x [lindex $ring 1] [expr {$x + 100}] [lindex [dict get $b vring] 1]
    }
    set x [expr {[lindex $msbus 2] - 40}]
    ::layout::rect m2 [expr {$x - 40}] [expr {[lindex $ring 1] - 36}] [expr {$x + 40}] [lindex $msbus 3]
    ::layout::via via1 [expr {$x - 26}] [expr {[lindex $ring 1] - 26}] [expr {$x + 26}] [expr {[lindex $ring 1] + 26}]
    foreach rw $rws {
        set low [lindex [::layout::heads $rw] 0]
        set x [::layout::cx $low]
        ::layout::stack m1 m2 $x [::layout::cy $low]
        ::layout::rect m2 [expr {$x - 40}] [expr {[lindex $ring 1] - 36}] [expr {$x + 40}] [::layout::cy $low]
        ::layout::via via1 [expr {$x - 26}] [expr {[lindex $ring 1] - 26}] [expr {$x + 26}] [expr {[lindex $ring 1] + 26}]
    }
    edge $ring $leads $vdd_rail [lindex [dict get $bl sbus] 1] $vss_m4 [lindex $g_rail 3] [dict get $cin bbox]
    ::layout::ports_drawn mixer

    set wells [dict create lop {} lon {}]
    foreach b [list $tl $br] { dict lappend wells lop [well_hole [dict get $b dnwell]] }
    foreach b [list $tr $bl] { dict lappend wells lon [well_hole [dict get $b dnwell]] }
    return $wells
}

# ----------------------------------------------------------------------------
# The build
# ----------------------------------------------------------------------------

# Write top's hierarchy as GDS.
proc ::layout::write_gds {top gds} {
    magic::load $top
    magic::select top cell
    magic::gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        error "Magic wrote no $gds"
    }
}

# The isolated p-wells' area (um^2) and perimeter (um), summed over the two
# wells of each LO net, for the benches' p-well to deep n-well diodes.
proc ::layout::write_wells {path wells} {
    set params {}
    foreach key {lop lon} {
        set area 0.0
        set perimeter 0.0
        foreach r [dict get $wells $key] {
            set w [::layout::um [::layout::width $r]]
            set h [::layout::um [::layout::height $r]]
            set area [expr {$area + $w * $h}]
            set perimeter [expr {$perimeter + 2 * ($w + $h)}]
        }
        lappend params [format "%s_well_area=%.4f" $key $area]
        lappend params [format "%s_well_perim=%.3f" $key $perimeter]
    }
    set text [join [list \
        "* generated by layout/build.tcl from design/mixer.tcl; isolated p-wells of mixer's M1 (LOP) and M2 (LON)" \
        "* area in um^2 and perimeter in um of the p-wells inside the n-well rings, two wells a net" \
        ".param [join $params { }]" ""] \n]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    puts "wrote $path"
}

proc ::layout::build {root sizes ranges} {
    variable magdir
    set gds_dir [file join $root build gds]
    set magdir [file join $root build mag]
    set out_dir [file join $root build layout]
    foreach dir [list $gds_dir $magdir $out_dir] { file mkdir $dir }
    # A failed build leaves no output of an earlier one behind.
    foreach old [glob -nocomplain -directory $magdir *.mag] { file delete $old }
    foreach old [list [file join $gds_dir mixer_bias.gds] [file join $gds_dir mixer.gds] \
        [file join $out_dir wells.spice]] {
        file delete $old
    }
    cd $magdir
    magic::drc off

    set bias [::layout::bias::build $sizes $ranges]
    set wells [::layout::mixer::build $sizes $ranges $bias]

    set cells [lsearch -all -inline -not -exact [magic::cellname list allcells] "(UNNAMED)"]
    magic::writeall force {*}$cells
    foreach cell $cells {
        if {![file exists [file join $magdir $cell.mag]]} {
            error "Magic wrote no $cell.mag"
        }
    }
    write_gds mixer_bias [file join $gds_dir mixer_bias.gds]
    write_gds mixer [file join $gds_dir mixer.gds]
    write_wells [file join $out_dir wells.spice] $wells
}
