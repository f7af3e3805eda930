# ============================================================================
# lib.tcl    drawing helpers shared by the layout scripts
# ============================================================================
#
# Every coordinate here is in Magic's internal units of the sky130A tech,
# 0.005 um, as whole numbers, so that all shapes land on the manufacturing
# grid.  [::layout::u 1.5] turns um into these units.  Devices come from the
# kit's own generators in Magic (sky130::*_draw behind magic::gencell); the
# rest is paint.

namespace eval ::layout {
    variable grid 0.005    ;# um per internal unit
    variable magdir ""     ;# folder where the .mag files go
    variable extent ""     ;# rectangle round all that the edit cell holds
    variable generated {}  ;# device and parameters -> what generate returned
    variable mirror 0      ;# 1 draws everything mirrored about x = 0
    variable drawn {}      ;# cell -> names of the ports drawn so far
}

# ----------------------------------------------------------------------------
# Units and plain shapes
# ----------------------------------------------------------------------------

proc ::layout::u {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

proc ::layout::um {units} {
    variable grid
    return [expr {$units * $grid}]
}

# x as drawn, under the mirror.
proc ::layout::fx {x} {
    variable mirror
    return [expr {$mirror ? -$x : $x}]
}

# Set Magic's box to a rectangle given by two corners in any order.
proc ::layout::setbox {x1 y1 x2 y2} {
    set x1 [fx $x1]
    set x2 [fx $x2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    magic::box values ${x1}i ${y1}i ${x2}i ${y2}i
}

proc ::layout::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    magic::paint $layer
    covers [list $x1 $y1 $x2 $y2]
}

# Widen the extent of the edit cell to take in r.
proc ::layout::covers {r} {
    variable extent
    lassign $r x1 y1 x2 y2
    set x1 [fx $x1]
    set x2 [fx $x2]
    set extent [union $extent [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]]
}

# A horizontal bar from x1 to x2 of width w centred on y, and the vertical one.
proc ::layout::hbar {layer x1 x2 y w} {
    set low [expr {$y - $w / 2}]
    rect $layer $x1 $low $x2 [expr {$low + $w}]
}

proc ::layout::vbar {layer y1 y2 x w} {
    set low [expr {$x - $w / 2}]
    rect $layer $low $y1 [expr {$low + $w}] $y2
}

proc ::layout::grow {r by} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc ::layout::shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc ::layout::union {a b} {
    if {$a eq ""} { return $b }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc ::layout::cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2}] }
proc ::layout::cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2}] }
proc ::layout::width {r} { return [expr {[lindex $r 2] - [lindex $r 0]}] }
proc ::layout::height {r} { return [expr {[lindex $r 3] - [lindex $r 1]}] }

# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------
# Each via kind: contact type, lower and upper metal, least cut area side,
# and how far the metals are grown round the cut area (meets the rules on
# enclosure in every direction, so that no directional rule is needed).

namespace eval ::layout {
    variable vias {
        mcon {type mcon low li  high m1 side 34 lowgrow 0  highgrow 12}
        via1 {type via1 low m1  high m2 side 52 lowgrow 10 highgrow 10}
        via2 {type via2 low m2  high m3 side 56 lowgrow 10 highgrow 10}
        via3 {type via3 low m3  high m4 side 64 lowgrow 10 highgrow 10}
        via4 {type via4 low m4  high m5 side 236 lowgrow 0 highgrow 42}
    }
    variable stack {li mcon m1 via1 m2 via2 m3 via3 m4 via4 m5}
}

# Fill a rectangle with one kind of via and grow both metals round it.
proc ::layout::via {kind x1 y1 x2 y2} {
    variable vias
    dict with vias $kind {}
    if {$x2 - $x1 < $side || $y2 - $y1 < $side} {
        error "$kind at ($x1 $y1 $x2 $y2) is under its least size $side"
    }
    if {$lowgrow > 0} { rect $low {*}[grow [list $x1 $y1 $x2 $y2] $lowgrow] }
    rect $high {*}[grow [list $x1 $y1 $x2 $y2] $highgrow]
    rect $type $x1 $y1 $x2 $y2
}

# A stack of vias centred on (x, y) from metal 'from' up to metal 'to', each
# cut area 'side' wide (at least the kind's least size).
proc ::layout::stack {from to x y {side 0}} {
    variable stack
    variable vias
    set first [lsearch $stack $from]
    set last [lsearch $stack $to]
    if {$first < 0 || $last < 0 || $last <= $first} {
        error "no via stack from $from to $to"
    }
    for {set at [expr {$first + 1}]} {$at < $last} {incr at 2} {
        set kind [lindex $stack $at]
        set s [expr {max($side, [dict get $vias $kind side])}]
        set h [expr {$s / 2}]
        via $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x - $h + $s}] [expr {$y - $h + $s}]
    }
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

# Label a port of the cell on metal rectangles that the cell draws, one
# label a rectangle.  Its number, class and use follow the emitter's port
# table.
proc ::layout::pin {cell name layer r args} {
    variable drawn
    set names [::finebias::emit::port_names $cell]
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "$name is no port of $cell ([join $names {, }])"
    }
    if {[dict exists $drawn $cell] && $name in [dict get $drawn $cell]} {
        error "port $name of $cell is drawn twice"
    }
    lassign [lindex [::finebias::emit::ports $cell] $index] - direction use
    foreach each [list $r {*}$args] {
        rect $layer {*}$each
        setbox {*}$each
        magic::label $name c $layer
        # port make takes the first label under the box, and a supply plate
        # holds other labels, so the box shrinks to one corner of this one.
        lassign $each x1 y1
        setbox $x1 $y1 [expr {$x1 + 2}] [expr {$y1 + 2}]
        magic::port make [expr {$index + 1}]
        magic::port class $direction
        magic::port use $use
    }
    dict lappend drawn $cell $name
}

# Fail when a port of the table has no pin in the cell.
proc ::layout::ports_drawn {cell} {
    variable drawn
    set missing {}
    foreach name [::finebias::emit::port_names $cell] {
        if {![dict exists $drawn $cell] || $name ni [dict get $drawn $cell]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "$cell has no pin for [join $missing {, }]"
    }
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------

# Rectangles of a .mag file as a dict: type -> list of {x1 y1 x2 y2}.
proc ::layout::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    set type ""
    # Magic writes a cell whose geometry all sits on the 10 nm grid without
    # its magscale line, in units twice the layout's 5 nm units.
    set factor 2
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {(2 * $numerator) % $denominator} {
                error "$path: magscale $numerator $denominator is not a whole multiple of 5 nm"
            }
            set factor [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> name]} {
            set type $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend found $type [lmap value [list $x1 $y1 $x2 $y2] {expr {$factor * $value}}]
        }
    }
    return $found
}

# Draw one device with the kit's generator in a cell of its own, save it, and
# return a dict of its geometry in the cell's coordinates:
#   cell, bbox, and the rectangles of each type (key rects).
proc ::layout::generate {device args} {
    variable magdir
    variable generated
    set key [list $device {*}$args]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    if {[magic::cellname list exists $cell] eq "0"} {
        error "the generator drew no $device for $args"
    }
    magic::writeall force $cell
    set rects [read_mag [file join $magdir $cell.mag]]
    set bbox ""
    dict for {type list} $rects {
        if {$type in {checkpaint properties}} { continue }
        foreach r $list { set bbox [union $bbox $r] }
    }
    set dev [dict create cell $cell device $device bbox $bbox rects $rects]
    dict set generated $key $dev
    return $dev
}

# Place a generated device with its origin at (x, y) in the edit cell, name
# the instance, and return the device dict moved to parent coordinates.
# Under the mirror only the origin moves, which is right for the kit's MOS
# and resistor cells because they are drawn symmetric about their origin.
proc ::layout::place {dev name x y} {
    setbox $x $y $x $y
    set drawn [fx $x]
    magic::getcell [dict get $dev cell] child 0 0 parent ${drawn}i ${y}i
    magic::identify $name
    set moved [dict create]
    dict for {type list} [dict get $dev rects] {
        dict set moved $type [lmap r $list { shift $r $x $y }]
    }
    dict set dev rects $moved
    dict set dev bbox [shift [dict get $dev bbox] $x $y]
    dict set dev name $name
    dict set dev origin [list $x $y]
    covers [dict get $dev bbox]
    return $dev
}

proc ::layout::rects {dev type} {
    if {[dict exists $dev rects $type]} {
        return [dict get $dev rects $type]
    }
    return {}
}

# Centre lines of a device's tap ring (rectangle through the middles of its
# contacts) from the contact rectangles of the given type.
proc ::layout::ring_of {dev type} {
    set outer ""
    foreach r [rects $dev $type] { set outer [union $outer $r] }
    if {$outer eq ""} {
        error "[dict get $dev cell] has no $type ring"
    }
    return [grow $outer -17]
}

# The two contact heads of a generated resistor, lower first: the rectangles
# of their contacts from local interconnect to metal1.
proc ::layout::heads {dev} {
    set found [lsort -integer -index 1 [rects $dev viali]]
    if {[llength $found] != 2} {
        error "[dict get $dev cell] has [llength $found] resistor heads, not 2"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Tap rings and straps
# ----------------------------------------------------------------------------

# mcon and metal1 along one side of a local-interconnect ring whose centre
# line is the rectangle r (li 0.17 um wide); the strap stops 'inset' short of
# the corners.
proc ::layout::strap {r side {inset 60}} {
    lassign $r x1 y1 x2 y2
    switch -- $side {
        bottom { set a [list [expr {$x1 + $inset}] [expr {$y1 - 17}] [expr {$x2 - $inset}] [expr {$y1 + 17}]] }
        top    { set a [list [expr {$x1 + $inset}] [expr {$y2 - 17}] [expr {$x2 - $inset}] [expr {$y2 + 17}]] }
        left   { set a [list [expr {$x1 - 17}] [expr {$y1 + $inset}] [expr {$x1 + 17}] [expr {$y2 - $inset}]] }
        right  { set a [list [expr {$x2 - 17}] [expr {$y1 + $inset}] [expr {$x2 + 17}] [expr {$y2 - $inset}]] }
        default { error "no side $side" }
    }
    via mcon {*}$a
    return [grow $a 12]
}

# A p+ substrate tap ring whose contact centre lines run on r, with metal1
# over all of it; returns the metal1 ring's outer rectangle.
proc ::layout::substrate_ring {r} {
    setbox {*}$r
    sky130::subconn_guard_draw
    covers [grow $r 29]
    lassign $r x1 y1 x2 y2
    foreach side {bottom top left right} { strap $r $side }
    hbar m1 [expr {$x1 - 29}] [expr {$x2 + 29}] $y1 58
    hbar m1 [expr {$x1 - 29}] [expr {$x2 + 29}] $y2 58
    vbar m1 [expr {$y1 - 29}] [expr {$y2 + 29}] $x1 58
    vbar m1 [expr {$y1 - 29}] [expr {$y2 + 29}] $x2 58
    return [grow $r 29]
}

# Deep n-well over r with the generator's n-well ring and n+ tap ring; the
# tap ring's centre lines run 0.03 um outside r.  Returns the centre lines.
proc ::layout::deep_nwell {r} {
    setbox {*}$r
    sky130::deep_nwell_draw
    covers [grow $r 80]
    return [grow $r 6]
}

# ----------------------------------------------------------------------------
# MOS wiring
# ----------------------------------------------------------------------------
# The generator draws each finger with its source and drain strips (li and
# metal1 over diffusion contacts) and gate contacts above and below, but joins
# nothing.  mos_wires joins them: the even strips (both outer ones) are the
# source, the odd ones the drain; each strip gets via1 along it and a metal2
# strip that runs down (source) or up (drain) to a metal2 bus; the gate
# contacts are joined by metal1 bars above and below the fingers, and these by
# a metal1 bar at gate_x outside the tap ring.
#
# opts: sbus {y1 y2}, dbus {y1 y2}  (metal2 buses, below and above)
#       gate_x {x1 x2}              (the joining metal1 bar)
#       gate_y {y1 y2}              (optional further reach of that bar)
#       sbus_x, dbus_x {x1 x2}      (optional further reach of the buses)
# Returns a dict: sbus, dbus, gate (rectangles), top_bar, bottom_bar.

proc ::layout::mos_wires {dev opts} {
    set diffc [expr {[string match *pfet* [dict get $dev device]] ? "pdiffc" : "ndiffc"}]
    set strips [lsort -integer -index 0 [rects $dev $diffc]]
    if {[llength $strips] < 2} {
        error "[dict get $dev cell] has [llength $strips] source or drain strips"
    }
    lassign [dict get $opts sbus] sy1 sy2
    lassign [dict get $opts dbus] dy1 dy2
    set sources ""
    set drains ""
    set k 0
    foreach s $strips {
        lassign $s x1 y1 x2 y2
        set c [expr {($x1 + $x2) / 2}]
        set vx1 [expr {$c - 26}]
        set vx2 [expr {$vx1 + 52}]
        rect m1 $vx1 [expr {$y1 - 12}] $vx2 [expr {$y2 + 12}]
        rect via1 $vx1 $y1 $vx2 $y2
        if {$k % 2 == 0} {
            rect m2 $vx1 $sy1 $vx2 [expr {$y2 + 10}]
            set sources [union $sources [list $vx1 $sy1 $vx2 $sy2]]
        } else {
            rect m2 $vx1 [expr {$y1 - 10}] $vx2 $dy2
            set drains [union $drains [list $vx1 $dy1 $vx2 $dy2]]
        }
        incr k
    }
    if {[dict exists $opts sbus_x]} {
        lassign [dict get $opts sbus_x] bx1 bx2
        set sources [union $sources [list $bx1 $sy1 $bx2 $sy2]]
    }
    if {[dict exists $opts dbus_x]} {
        lassign [dict get $opts dbus_x] bx1 bx2
        set drains [union $drains [list $bx1 $dy1 $bx2 $dy2]]
    }
    rect m2 {*}$sources
    rect m2 {*}$drains

    # Gate contacts above the device's origin and below it.
    lassign [dict get $dev origin] ox oy
    set top ""
    set bottom ""
    foreach p [rects $dev polycont] {
        if {[cy $p] > $oy} {
            set top [union $top [list [expr {[lindex $p 0] - 12}] [expr {[lindex $p 1] - 6}] \
                [expr {[lindex $p 2] + 12}] [expr {[lindex $p 3] + 6}]]]
        } else {
            set bottom [union $bottom [list [expr {[lindex $p 0] - 12}] [expr {[lindex $p 1] - 6}] \
                [expr {[lindex $p 2] + 12}] [expr {[lindex $p 3] + 6}]]]
        }
    }
    lassign [dict get $opts gate_x] gx1 gx2
    set bars {}
    foreach bar [list $top $bottom] {
        if {$bar eq ""} { continue }
        set bar [union $bar [list $gx1 [lindex $bar 1] $gx2 [lindex $bar 3]]]
        rect m1 {*}$bar
        lappend bars $bar
    }
    if {$bars eq ""} {
        error "[dict get $dev cell] has no gate contacts"
    }
    set gy1 [expr {min([lindex $bars 0 1], [lindex $bars end 1])}]
    set gy2 [expr {max([lindex $bars 0 3], [lindex $bars end 3])}]
    if {[dict exists $opts gate_y]} {
        set gy1 [expr {min($gy1, [lindex [dict get $opts gate_y] 0])}]
        set gy2 [expr {max($gy2, [lindex [dict get $opts gate_y] 1])}]
    }
    set gate [list $gx1 $gy1 $gx2 $gy2]
    rect m1 {*}$gate
    return [dict create sbus $sources dbus $drains gate $gate top_bar $top bottom_bar $bottom]
}

# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

# Draw the prBoundary of the edit cell on r, which must lie on the 10 nm
# grid.  Magic holds it as the cell's FIXED_BBOX property, in its own units
# of 10 nm, writes it to GDS as the kit's prBoundary layer (235/4), and takes
# SIZE and ORIGIN of a LEF view from it.
proc ::layout::boundary {r} {
    foreach value $r {
        if {$value % 2} {
            error "the outline ($r) is off the 10 nm grid"
        }
    }
    magic::property FIXED_BBOX [join [lmap value $r {expr {$value / 2}}] " "]
    covers $r
}
