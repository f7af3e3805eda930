# ============================================================================
# mixer.tcl    layout of the mixer block, and the build that writes both cells
# ============================================================================
#
# Floor plan, from the bottom up:
#   pair row   M1 and M2, each in its own deep n-well (n-well ring at VDD)
#              inside a p+ guard ring at VSS; the p+ tap ring of each device
#              is its isolated p-well, wired on metal2 to RW1 (LOP) or RW2
#              (LON) in the column to its right.  Sources run down to the
#              guard ring, drains up to a metal2 bus.
#   G rail     metal3, from the gates of M1 and M2 to RG's lower head and to
#              CIN's top plate.
#   load row   RL1 over M1 and RL2 over M2 (and CFB1, CFB2 beside them when
#              cfb_width > 0), lower heads on IFP and IFN.
#   VDD rail   metal3, over the loads' upper heads and the n-well rings.
#   bias row   mixer_bias and the replica XMB, joined by the VB rail to RG's
#              upper head.
# CIN stands to the right of RG.  A p+ guard ring at VSS closes the block.

namespace eval ::layout::mixer {
    variable m_in      [::layout::u 1.0]  ;# p+ tap ring to the n-well ring's inner edge
    variable m_out     [::layout::u 0.6]  ;# n-well ring's outer edge to the guard ring
    variable rail      [::layout::u 0.5]  ;# metal3 rails and metal2 risers
    variable space     [::layout::u 1.0]  ;# clearance between parts
    variable mim_space [::layout::u 1.6]  ;# a MIM cap to unrelated metal3 (capm.11: 1.34)
    variable dnw_space [::layout::u 6.8]  ;# between the deep n-wells (dnwell.3: 6.3)
    variable ring_hole [::layout::u 1.03] ;# n-well ring's overlap inside the deep n-well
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

# Rings and wires of one pair transistor, placed as dev: deep n-well with its
# n-well ring (strapped on top), p+ guard ring, buses, gate and well straps.
proc ::layout::mixer::pair_block {dev} {
    variable m_in
    variable m_out
    lassign [dict get $dev origin] ox oy
    set pr [::layout::ring_of $dev psubdiffcont]
    set dnw [::layout::grow $pr [expr {17 + $m_in + 206}]]
    set nring [::layout::deep_nwell $dnw]
    ::layout::strap $nring top
    set vring [::layout::grow $dnw [expr {80 + $m_out + 17}]]
    set outer [::layout::substrate_ring $vring]

    set sbus [list [expr {[lindex $vring 1] - 40}] [expr {[lindex $vring 1] + 40}]]
    set dy1 [expr {[lindex $outer 3] + [::layout::u 0.3]}]
    set dbus [list $dy1 [expr {$dy1 + [::layout::u 0.5]}]]
    set gx2 [expr {[lindex $pr 0] - 17 - 30}]
    set gx1 [expr {$gx2 - 80}]
    set w [::layout::mos_wires $dev [dict create sbus $sbus dbus $dbus \
        gate_x [list $gx1 $gx2] dbus_x [list [expr {$ox - 50}] [expr {$ox + 50}]]]]
    set sb [dict get $w sbus]
    ::layout::via via1 [expr {[lindex $sb 0] + 10}] [expr {[lindex $vring 1] - 26}] \
        [expr {[lindex $sb 2] - 10}] [expr {[lindex $vring 1] + 26}]

    # Gate up to metal3 at the upper gate bar.
    set gx [::layout::cx [dict get $w gate]]
    set gy [::layout::cy [dict get $w top_bar]]
    ::layout::stack m1 m3 $gx $gy

    # Well tap: strap on the right side of the p+ ring, via1 near its top.
    ::layout::strap $pr right
    set well_y [expr {[lindex $pr 3] - [::layout::u 0.6]}]
    set px [lindex $pr 2]
    ::layout::via via1 [expr {$px - 26}] [expr {$well_y - 26}] [expr {$px + 26}] [expr {$well_y + 26}]

    # VDD: via1 near the left end of the n-well ring's upper side.
    set vx [expr {[lindex $nring 0] + 126}]
    set vy [lindex $nring 3]
    ::layout::via via1 [expr {$vx - 26}] [expr {$vy - 26}] [expr {$vx + 26}] [expr {$vy + 26}]

    return [dict create dnwell $dnw nring $nring vring $vring outer $outer \
        dbus [dict get $w dbus] gate [list $gx $gy] well [list $px $well_y] vdd [list $vx $vy]]
}

# An nfet with its drains up, sources down on its own tap ring and the gate
# joined to the drains (the replica's diode); the source bus reaches out to
# the right by 'reach'.  Returns the drain bus and the source bus.
proc ::layout::mixer::diode_wires {dev reach} {
    set ring [::layout::ring_of $dev psubdiffcont]
    set ybot [lindex $ring 1]
    set s [::layout::strap $ring bottom]
    ::layout::via via1 [expr {[lindex $s 0] + 10}] [expr {$ybot - 26}] \
        [expr {[lindex $s 2] - 10}] [expr {$ybot + 26}]
    set dy1 [expr {[lindex $ring 3] + 17 + 40}]
    set gx2 [expr {[lindex $ring 0] - 17 - 30}]
    set gx1 [expr {$gx2 - 60}]
    set w [::layout::mos_wires $dev [dict create \
        sbus [list [expr {$ybot - 40}] [expr {$ybot + 40}]] \
        dbus [list $dy1 [expr {$dy1 + 80}]] \
        gate_x [list $gx1 $gx2] gate_y [list [expr {$dy1 + 80}] [expr {$dy1 + 80}]] \
        dbus_x [list $gx1 $gx2] sbus_x [list [lindex $ring 0] [expr {[lindex $ring 2] + $reach}]]]]
    ::layout::via via1 [expr {$gx1 + 4}] [expr {$dy1 + 14}] [expr {$gx1 + 56}] [expr {$dy1 + 66}]
    return [list [dict get $w dbus] [dict get $w sbus]]
}

# Draw the mixer cell; bias is what ::layout::bias::build returned.  Returns
# the isolated p-wells as a dict: lop, lon -> rectangle.
proc ::layout::mixer::build {sizes ranges bias} {
    variable rail
    variable space
    variable mim_space
    variable dnw_space
    dict with sizes {}
    set finger [dict get $ranges finger_width]
    set nfet sky130_fd_pr__nfet_01v8
    set half [expr {$rail / 2}]

    set pair [::layout::generate $nfet w $finger l $pair_length nf $pair_fingers guard 1]
    set replica [::layout::generate $nfet w $finger l $pair_length nf $replica_fingers guard 1]
    set rl_dev [::layout::generate [::finebias::emit::resistor_model load_width $load_width] \
        w $load_width l $load_length guard 1]
    set rw_dev [::layout::generate [::finebias::emit::resistor_model well_res_width $well_res_width] \
        w $well_res_width l $well_res_length guard 1]
    set rg_dev [::layout::generate [::finebias::emit::resistor_model gate_res_width $gate_res_width] \
        w $gate_res_width l $gate_res_length guard 1]
    set cin_dev [mim cin $cin_width $cin_length]
    set feedback [expr {$cfb_width > 0}]
    if {$feedback} {
        set cfb_dev [mim cfb $cfb_width $cfb_length]
    }

    magic::cellname create mixer
    magic::load mixer
    set ::layout::extent ""

    # ------------------------------------------------------------------
    # Pair row
    # ------------------------------------------------------------------
    set m1 [::layout::place $pair XM1 0 0]
    set b1 [pair_block $m1]
    set rw_half [expr {-[lindex [dict get $rw_dev bbox] 0]}]
    set rl_half [expr {-[lindex [dict get $rl_dev bbox] 0]}]
    set rw1_x [expr {[lindex [dict get $b1 outer] 2] + $space + $rw_half}]

    # M2 to the right: past RW1, far enough from M1's deep n-well, and past
    # CFB1 when there is one.
    set dnw [dict get $b1 dnwell]
    set ox2 [expr {$rw1_x + $rw_half + $space - [lindex [dict get $b1 outer] 0]}]
    set ox2 [expr {max($ox2, [::layout::width $dnw] + $dnw_space)}]
    if {$feedback} {
        set cfb_plate [dict get [mim_parts $cfb_dev] plate]
        set cfb_w [::layout::width $cfb_plate]
        set cfb1_right [expr {$rl_half + $mim_space + $cfb_w}]
        set vdd_rel [lindex [dict get $b1 vdd] 0]
        set ox2 [expr {max($ox2, $cfb1_right + $mim_space + 40)}]
        set ox2 [expr {max($ox2, $cfb1_right + $space + 40 - $vdd_rel)}]
    }
    set m2 [::layout::place $pair XM2 $ox2 0]
    set b2 [pair_block $m2]
    set rw2_x [expr {[lindex [dict get $b2 outer] 2] + $space + $rw_half}]

    # Well resistors, upper head level with the well strap.
    lassign [::layout::heads $rw_dev] rw_low rw_high
    set rws {}
    foreach b [list $b1 $b2] x [list $rw1_x $rw2_x] name {XRW1 XRW2} net {LOP LON} index {4 5} {
        lassign [dict get $b well] px wy
        set rw [::layout::place $rw_dev $name $x [expr {$wy - [::layout::cy $rw_high]}]]
        lassign [::layout::heads $rw] low high
        ::layout::stack m1 m2 [::layout::cx $high] $wy
        ::layout::rect m2 [expr {$px - 36}] [expr {$wy - 40}] [expr {$x + 36}] [expr {$wy + 40}]
        set edge [lindex [dict get $b outer] 2]
        ::layout::pin $net m2 [list [expr {$edge + 20}] [expr {$wy - 40}] [expr {$edge + 120}] [expr {$wy + 40}]] $index
        lappend rws $rw
    }

    # ------------------------------------------------------------------
    # G rail, load row, VDD rail
    # ------------------------------------------------------------------
    set dbus1 [dict get $b1 dbus]
    set y_g [expr {[lindex $dbus1 3] + $space}]
    set row_bottom [expr {$y_g + $half + $space}]
    lassign [::layout::heads $rl_dev] rl_low rl_high
    set row_top [expr {$row_bottom + [::layout::height [dict get $rl_dev bbox]]}]
    set loads {}
    foreach m [list $m1 $m2] b [list $b1 $b2] name {XRL1 XRL2} net {IFP IFN} index {6 7} {
        set ox [lindex [dict get $m origin] 0]
        set rl [::layout::place $rl_dev $name $ox [expr {$row_bottom - [lindex [dict get $rl_dev bbox] 1]}]]
        lassign [::layout::heads $rl] low high
        set ly [::layout::cy $low]
        ::layout::stack m1 [expr {$feedback ? "m3" : "m2"}] $ox $ly
        set dbus [dict get $b dbus]
        ::layout::rect m2 [expr {$ox - 50}] [lindex $dbus 1] [expr {$ox + 50}] $ly
        ::layout::pin $net m2 [list [expr {$ox - 50}] [lindex $dbus 3] [expr {$ox + 50}] \
            [expr {[lindex $dbus 3] + 100}]] $index
        lappend loads $rl
    }

    # Feedback caps beside the loads: bottom plate on the load's lower head
    # by a metal3 stub, top plate down to the G rail on metal4.
    set g_reach {}
    if {$feedback} {
        foreach rl $loads name {XCFB1 XCFB2} {
            set low [lindex [::layout::heads $rl] 0]
            set ly [::layout::cy $low]
            set local [mim_parts $cfb_dev]
            set px1 [expr {[lindex [dict get $rl bbox] 2] + $mim_space}]
            set py1 [expr {max($ly - [::layout::u 1.0], $y_g + $half + $mim_space)}]
            set cap [::layout::place $cfb_dev $name \
                [expr {$px1 - [lindex [dict get $local plate] 0]}] \
                [expr {$py1 - [lindex [dict get $local plate] 1]}]]
            set parts [mim_parts $cap]
            set plate [dict get $parts plate]
            if {$ly - 50 < [lindex $plate 1] || $ly + 50 > [lindex $plate 3]} {
                error "the feedback cap's plate does not reach its load's lower head"
            }
            ::layout::rect m3 [lindex [dict get $rl origin] 0] [expr {$ly - 50}] \
                [expr {[lindex $plate 0] + 100}] [expr {$ly + 50}]
            set top [dict get $parts top]
            set tx [expr {[lindex $top 0] + 60}]
            ::layout::rect m4 [expr {$tx - 60}] [expr {$y_g - 50}] [expr {$tx + 60}] [expr {[lindex $top 1] + 100}]
            ::layout::stack m3 m4 $tx $y_g
            lappend g_reach $tx
            set row_top [expr {max($row_top, [lindex $plate 3])}]
            set cfb_right [lindex $plate 2]
        }
    }

    # VDD rail over the loads' upper heads, or above the caps.
    set y_vdd [expr {max([::layout::cy [lindex [::layout::heads [lindex $loads 0]] 1]], \
        $row_top + $mim_space + $half)}]
    set vdd_x {}
    foreach rl $loads {
        set high [lindex [::layout::heads $rl] 1]
        set x [lindex [dict get $rl origin] 0]
        ::layout::stack m1 m3 $x [::layout::cy $high]
        ::layout::rect m3 [expr {$x - 40}] [::layout::cy $high] [expr {$x + 40}] $y_vdd
        lappend vdd_x $x
    }
    foreach b [list $b1 $b2] {
        lassign [dict get $b vdd] vx vy
        ::layout::rect m2 [expr {$vx - 40}] [expr {$vy - 36}] [expr {$vx + 40}] $y_vdd
        ::layout::stack m2 m3 $vx $y_vdd
        lappend vdd_x $vx
    }

    # Gate risers up to the G rail.
    set g_x {}
    foreach b [list $b1 $b2] {
        lassign [dict get $b gate] gx gy
        ::layout::rect m3 [expr {$gx - 40}] [expr {$gy - 38}] [expr {$gx + 40}] [expr {$y_g + $half}]
        lappend g_x $gx
    }

    # ------------------------------------------------------------------
    # Bias row: mixer_bias, then the replica to its right
    # ------------------------------------------------------------------
    set bias_y [expr {$y_vdd + $half + $space - [lindex [dict get $bias bbox] 1]}]
    set bias_x [expr {[lindex [dict get $b1 outer] 0] - [lindex [dict get $bias bbox] 0]}]
    ::layout::setbox $bias_x $bias_y $bias_x $bias_y
    magic::getcell mixer_bias child 0 0 parent ${bias_x}i ${bias_y}i
    magic::identify XBIAS
    set placed [dict create]
    dict for {key r} $bias {
        dict set placed $key [::layout::shift $r $bias_x $bias_y]
    }
    ::layout::covers [dict get $placed bbox]

    # VDD of the bias: riser from its VDD bus down to the rail.
    set bv [dict get $placed VDD]
    set bvx [expr {[lindex $bv 0] + 50}]
    ::layout::rect m2 [expr {$bvx - 40}] $y_vdd [expr {$bvx + 40}] [lindex $bv 3]
    ::layout::stack m2 m3 $bvx $y_vdd
    lappend vdd_x $bvx
    set vdd_rail [list [expr {[tcl::mathfunc::min {*}$vdd_x] - 40}] [expr {$y_vdd - $half}] \
        [expr {[tcl::mathfunc::max {*}$vdd_x] + 40}] [expr {$y_vdd + $half}]]
    ::layout::rect m3 {*}$vdd_rail
    ::layout::pin VDD m3 [list [expr {[lindex $vdd_rail 0] + 20}] [lindex $vdd_rail 1] \
        [expr {[lindex $vdd_rail 0] + 220}] [lindex $vdd_rail 3]] 1
    ::layout::pin IREF m2 [dict get $placed IREF] 8

    # Replica, its drain bus level with the bias's IOUT bus.
    set iout [dict get $placed IOUT]
    set mr [::layout::ring_of $replica psubdiffcont]
    set left [expr {[lindex $mr 0] - 17 - 30 - 60 - 10}]
    set mx [expr {[lindex [dict get $placed bbox] 2] + $space - $left}]
    set my [expr {[::layout::cy $iout] - ([lindex $mr 3] + 17 + 40 + 40)}]
    set mb [::layout::place $replica XMB $mx $my]
    lassign [diode_wires $mb [::layout::u 0.8]] mbus msbus

    # ------------------------------------------------------------------
    # RG, VB rail, CIN
    # ------------------------------------------------------------------
    lassign [::layout::heads $rg_dev] rg_low rg_high
    set rg_half [expr {-[lindex [dict get $rg_dev bbox] 0]}]
    set rg_x $rw2_x
    set rw2_top [lindex [dict get [lindex $rws 1] bbox] 3]
    set rg_bottom [expr {$y_g - [::layout::cy $rg_low] + [lindex [dict get $rg_dev bbox] 1]}]
    if {$rg_bottom < $rw2_top + $space} {
        set rg_x [expr {$rw2_x + $rw_half + $space + $rg_half}]
    }
    set mb_right [lindex [dict get $mb bbox] 2]
    set rg_x [expr {max($rg_x, $mb_right + 2 * $space + $rg_half)}]
    if {$feedback} {
        set rg_x [expr {max($rg_x, $cfb_right + $mim_space + 2 * $space + $rg_half)}]
    }
    set rg [::layout::place $rg_dev XRG $rg_x [expr {$y_g - [::layout::cy $rg_low]}]]
    lassign [::layout::heads $rg] low high
    ::layout::stack m1 m3 [::layout::cx $low] $y_g

    # VB: the bias's IOUT bus and the replica's drain bus to RG's upper head,
    # by a jog left of RG.
    set y_vb [::layout::cy $iout]
    set jx [expr {$rg_x - $rg_half - $space}]
    set hy [::layout::cy $high]
    ::layout::stack m2 m3 [::layout::cx $iout] $y_vb
    ::layout::stack m2 m3 [::layout::cx $mbus] $y_vb
    ::layout::stack m1 m3 [::layout::cx $high] $hy
    ::layout::rect m3 [expr {[::layout::cx $iout] - 40}] [expr {$y_vb - $half}] [expr {$jx + 40}] [expr {$y_vb + $half}]
    ::layout::rect m3 [expr {$jx - 40}] [expr {min($y_vb, $hy) - 40}] [expr {$jx + 40}] [expr {max($y_vb, $hy) + 40}]
    ::layout::rect m3 [expr {$jx - 40}] [expr {$hy - 40}] [::layout::cx $high] [expr {$hy + 40}]
    ::layout::setbox [expr {$jx - 40}] [expr {$y_vb - $half}] [expr {$jx + 40}] [expr {$y_vb + $half}]
    magic::label VB c m3

    # CIN right of RG; the G rail ends short of it and climbs to metal4.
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
    ::layout::pin RF m4 [list [lindex $strip 0] [expr {[::layout::cy $strip] - 100}] \
        [lindex $strip 2] [expr {[::layout::cy $strip] + 100}]] 3

    set g_rail [list [expr {[tcl::mathfunc::min {*}$g_x] - 40}] [expr {$y_g - $half}] $g_end [expr {$y_g + $half}]]
    ::layout::rect m3 {*}$g_rail
    ::layout::setbox [expr {[lindex $g_rail 0] + 20}] [lindex $g_rail 1] [expr {[lindex $g_rail 0] + 120}] [lindex $g_rail 3]
    magic::label G c m3

    # ------------------------------------------------------------------
    # Guard ring round the block; the well resistors' lower heads on it
    # ------------------------------------------------------------------
    set ring [::layout::grow $::layout::extent [expr {$space + 29}]]
    set outer [::layout::substrate_ring $ring]
    # The sources of M1, M2 and the replica reach VSS on metal, not only
    # through the substrate: metal1 from each pair guard ring down to this
    # ring, metal2 from the replica's source bus up to it.
    foreach b [list $b1 $b2] {
        set x [expr {[lindex [dict get $b vring] 0] + 100}]
        ::layout::rect m1 $x [lindex $ring 1] [expr {$x + 100}] [lindex [dict get $b vring] 1]
    }
    set x [expr {[lindex $msbus 2] - 40}]
    ::layout::rect m2 [expr {$x - 40}] [lindex $msbus 1] [expr {$x + 40}] [expr {[lindex $ring 3] + 36}]
    ::layout::via via1 [expr {$x - 26}] [expr {[lindex $ring 3] - 26}] [expr {$x + 26}] [expr {[lindex $ring 3] + 26}]
    foreach rw $rws {
        set low [lindex [::layout::heads $rw] 0]
        set x [::layout::cx $low]
        ::layout::stack m1 m2 $x [::layout::cy $low]
        ::layout::rect m2 [expr {$x - 40}] [expr {[lindex $ring 1] - 36}] [expr {$x + 40}] [::layout::cy $low]
        ::layout::via via1 [expr {$x - 26}] [expr {[lindex $ring 1] - 26}] [expr {$x + 26}] [expr {[lindex $ring 1] + 26}]
    }
    ::layout::pin VSS m1 [list [expr {[lindex $outer 0] + 200}] [lindex $outer 1] \
        [expr {[lindex $outer 0] + 600}] [expr {[lindex $outer 1] + 58}]] 2

    return [dict create lop [well_hole [dict get $b1 dnwell]] lon [well_hole [dict get $b2 dnwell]]]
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

# The isolated p-wells' area (um^2) and perimeter (um), for the benches'
# p-well to deep n-well diodes.
proc ::layout::write_wells {path wells} {
    set params {}
    foreach key {lop lon} {
        set r [dict get $wells $key]
        set w [::layout::um [::layout::width $r]]
        set h [::layout::um [::layout::height $r]]
        lappend params [format "%s_well_area=%.4f" $key [expr {$w * $h}]]
        lappend params [format "%s_well_perim=%.3f" $key [expr {2 * ($w + $h)}]]
    }
    set text [join [list \
        "* generated by layout/build.tcl from design/mixer.tcl; isolated p-wells of mixer's M1 (LOP) and M2 (LON)" \
        "* area in um^2 and perimeter in um of the p-well inside each deep n-well's n-well ring" \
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
