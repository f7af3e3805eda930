# ============================================================================
# lef_route.tcl    routes to every signal pin of the mixer's LEF view
# ============================================================================
#
# OpenROAD script (openroad -no_init -exit layout/lef_route.tcl, make
# lef-route).  It reads the kit's technology LEF and build/lef/mixer.lef,
# places the macro in a small floorplan, puts each signal's IO pin on the
# die edge across the block from the macro's pin, so that every route must
# go round the block, and routes globally and in detail on one thread
# (MIXER_LEF names another view to try).  It
# fails when OpenROAD stops, when the router leaves a violation, when a
# net is left unrouted, or when any routed shape of those nets lies inside
# the block's outline other than on its own pin.  It writes its DEF, the
# router's report and the shapes it judged to build/lef_route, and its last
# line is "lef-route: PASS ..." or "lef-route: FAIL ...".

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build lef_route]
file mkdir $out

proc fail {message} {
    puts "lef-route: FAIL $message"
    exit 1
}

# The kit's technology LEF of the standard-cell library: layers, vias and the
# unithd site of the floorplan.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set tech_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
# MIXER_LEF names another view of mixer, for trying the check on it.
set macro_lef [file join $root build lef mixer.lef]
if {[info exists ::env(MIXER_LEF)] && $::env(MIXER_LEF) ne ""} {
    set macro_lef [file normalize $::env(MIXER_LEF)]
}
foreach path [list $tech_lef $macro_lef] {
    if {![file exists $path]} {
        fail "no $path"
    }
}

set_thread_count 1
if {[catch {
    read_lef $tech_lef
    read_lef $macro_lef
} message]} {
    fail "reading the LEF views: $message"
}
set master [[ord::get_db] findMaster mixer]
if {$master eq "NULL"} {
    fail "$macro_lef holds no macro mixer"
}

# ----------------------------------------------------------------------------
# Design: one mixer, an IO pin for each of its signal pins
# ----------------------------------------------------------------------------
# signal pin -> side of the die for its IO pin, the side across the block
# from the pin, and the IO pin's layer
set signals {
    LOP  {top    met2}
    LON  {top    met2}
    IFP  {bottom met2}
    IFN  {bottom met2}
    IREF {bottom met2}
    RF   {left   met3}
}
foreach mterm [$master getMTerms] {
    set name [$mterm getName]
    if {[$mterm getSigType] in {POWER GROUND}} { continue }
    if {![dict exists $signals $name]} {
        fail "the macro has a signal pin $name that this test does not route"
    }
}
set netlist [file join $out top.v]
set channel [open $netlist w]
set ports [lmap name [dict keys $signals] {string tolower $name}]
puts $channel "module lef_route ([join $ports {, }]);"
puts $channel "  inout [join $ports {, }];"
puts $channel "  mixer u_mixer ([join [lmap name [dict keys $signals] {format .%s(%s) $name [string tolower $name]}] {, }]);"
puts $channel "endmodule"
close $channel
read_verilog $netlist
link_design lef_route

# A die 60 um larger than the block on every side; the block in its middle.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set width [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]
set margin 60.0
set die_w [expr {$width + 2 * $margin}]
set die_h [expr {$height + 2 * $margin}]
initialize_floorplan -die_area [list 0 0 $die_w $die_h] \
    -core_area [list 5 5 [expr {$die_w - 5}] [expr {$die_h - 5}]] -site unithd
make_tracks

set inst [$block findInst u_mixer]
set x0 [expr {round($margin * $dbu / 10) * 10}]
set y0 $x0
$inst setLocation $x0 $y0
$inst setPlacementStatus FIRM
# The master's shapes are in the LEF's own coordinates, whose zero lies at
# ORIGIN from the outline's lower left corner.
lassign [$master getOrigin] origin_x origin_y
set dx [expr {$x0 + $origin_x}]
set dy [expr {$y0 + $origin_y}]
set outline [$inst getBBox]
set ox1 [$outline xMin]
set oy1 [$outline yMin]
set ox2 [$outline xMax]
set oy2 [$outline yMax]

# Each IO pin across the block from its macro pin, at the same x (or y).
foreach {name spec} $signals {
    lassign $spec side layer
    set mterm [$master findMTerm $name]
    set box [$mterm getBBox]
    set cx [expr {($dx + ([$box xMin] + [$box xMax]) / 2) / double($dbu)}]
    set cy [expr {($dy + ([$box yMin] + [$box yMax]) / 2) / double($dbu)}]
    switch -- $side {
        top    { set location [list $cx [expr {$die_h - 0.5}]]; set size {0.3 1.0} }
        bottom { set location [list $cx 0.5]; set size {0.3 1.0} }
        left   { set location [list 0.5 $cy]; set size {1.0 0.3} }
    }
    place_pin -pin_name [string tolower $name] -layer $layer -location $location -pin_size $size
}

# ----------------------------------------------------------------------------
# Route
# ----------------------------------------------------------------------------
set report [file join $out drc.rpt]
set start [clock milliseconds]
if {[catch {
    global_route
    detailed_route -output_drc $report -verbose 0
} message]} {
    fail "the router stopped: $message"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
write_def [file join $out lef_route.def]

set violations 0
if {[file exists $report]} {
    set channel [open $report r]
    set violations [regexp -all -line {^violation type:} [read $channel]]
    close $channel
}

# ----------------------------------------------------------------------------
# Shapes inside the outline
# ----------------------------------------------------------------------------
# Every routed shape of a signal net, wire segment or via box, on a routing
# layer: a shape that overlaps the outline must lie, within the outline, on
# its own net's pin on that layer, grown by the layer's wire width for the
# access at the edge.

foreach code {PATH JUNCTION SHORT VWIRE POINT POINT_EXT VIA TECH_VIA RECT ITERM BTERM RULE END_DECODE} {
    set opcode([set ::odb::dbWireDecoder_$code]) $code
}

# Shapes of a net's wire: list of {layer x1 y1 x2 y2} in dbu.
proc wire_shapes {wire} {
    set shapes {}
    set decoder [odb::dbWireDecoder]
    $decoder begin $wire
    set layer ""
    set width 0
    set here ""
    while 1 {
        set code $::opcode([$decoder next])
        switch -- $code {
            PATH - JUNCTION - SHORT - VWIRE {
                set layer [$decoder getLayer]
                set width [$layer getWidth]
                set here ""
            }
            RULE {
                set width [[$decoder getRule] getWidth]
            }
            POINT - POINT_EXT {
                set point [expr {$code eq "POINT" ? [$decoder getPoint] : [lrange [$decoder getPoint_ext] 0 1]}]
                if {$here ne "" && $layer ne ""} {
                    lassign $here xa ya
                    lassign $point xb yb
                    set half [expr {$width / 2}]
                    lappend shapes [list [$layer getName] [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
                        [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]]
                }
                set here $point
            }
            TECH_VIA - VIA {
                set via [expr {$code eq "TECH_VIA" ? [$decoder getTechVia] : [$decoder getVia]}]
                lassign $here x y
                foreach box [$via getBoxes] {
                    set boxlayer [$box getTechLayer]
                    if {$boxlayer eq "NULL" || [$boxlayer getType] ne "ROUTING"} { continue }
                    lappend shapes [list [$boxlayer getName] [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}] \
                        [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]]
                }
                # The path goes on from the via on its other layer.
                if {$code eq "TECH_VIA"} {
                    set layer [expr {[$layer getName] eq [[$via getBottomLayer] getName] ? [$via getTopLayer] : [$via getBottomLayer]}]
                    set width [$layer getWidth]
                }
            }
            RECT {
                lassign $here x y
                # The patch's corners, relative to the point; this odb's
                # Tcl binding cannot return them, so the patch is taken as
                # a square of twice the layer's wire width round the point,
                # larger than any patch the router adds.
                set reach [expr {2 * [$layer getWidth]}]
                lassign [list [expr {-$reach}] [expr {-$reach}] $reach $reach] dx1 dy1 dx2 dy2
                lappend shapes [list [$layer getName] [expr {$x + $dx1}] [expr {$y + $dy1}] [expr {$x + $dx2}] [expr {$y + $dy2}]]
            }
            END_DECODE { break }
        }
    }
    return $shapes
}

# The part of a shape inside the outline, or "".
proc inside_outline {shape} {
    lassign $shape - x1 y1 x2 y2
    set x1 [expr {max($x1, $::ox1)}]
    set y1 [expr {max($y1, $::oy1)}]
    set x2 [expr {min($x2, $::ox2)}]
    set y2 [expr {min($y2, $::oy2)}]
    if {$x1 >= $x2 || $y1 >= $y2} { return "" }
    return [list $x1 $y1 $x2 $y2]
}

set tech [ord::get_db_tech]
set intrusions {}
set unrouted {}
set judged [open [file join $out shapes.txt] w]
foreach {name spec} $signals {
    set net [$block findNet [string tolower $name]]
    set wire [expr {$net eq "NULL" ? "NULL" : [$net getWire]}]
    if {$wire eq "NULL"} {
        lappend unrouted $name
        continue
    }
    # The net's pin rectangles, placed, by layer, grown by the wire width
    set access [dict create]
    set mterm [$master findMTerm $name]
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            set layer [$box getTechLayer]
            set grow [$layer getWidth]
            dict lappend access [$layer getName] [list \
                [expr {$dx + [$box xMin] - $grow}] [expr {$dy + [$box yMin] - $grow}] \
                [expr {$dx + [$box xMax] + $grow}] [expr {$dy + [$box yMax] + $grow}]]
        }
    }
    set shapes [wire_shapes $wire]
    if {![llength $shapes]} {
        lappend unrouted $name
    }
    foreach shape $shapes {
        puts $judged "$name $shape"
        set part [inside_outline $shape]
        if {$part eq ""} { continue }
        lassign $part x1 y1 x2 y2
        set allowed 0
        if {[dict exists $access [lindex $shape 0]]} {
            foreach r [dict get $access [lindex $shape 0]] {
                lassign $r ax1 ay1 ax2 ay2
                if {$x1 >= $ax1 && $y1 >= $ay1 && $x2 <= $ax2 && $y2 <= $ay2} { set allowed 1 }
            }
        }
        if {!$allowed} {
            lappend intrusions [format "%s on %s at (%.3f %.3f %.3f %.3f) in the block's own coordinates" \
                $name [lindex $shape 0] \
                [expr {($x1 - $dx) / double($dbu)}] [expr {($y1 - $dy) / double($dbu)}] \
                [expr {($x2 - $dx) / double($dbu)}] [expr {($y2 - $dy) / double($dbu)}]]
        }
    }
}
close $judged

set problems {}
if {$violations} { lappend problems "$violations router violations (see $report)" }
if {[llength $unrouted]} { lappend problems "unrouted: [join $unrouted {, }]" }
foreach intrusion [lrange $intrusions 0 9] { lappend problems "inside the outline: $intrusion" }
if {[llength $intrusions] > 10} { lappend problems "and [expr {[llength $intrusions] - 10}] more shapes inside the outline" }
if {[llength $problems]} {
    foreach problem $problems { puts "lef-route: $problem" }
    fail "[llength $problems] problems, route time [format %.1f $seconds] s"
}
puts [format "lef-route: PASS %d nets routed round the block, 0 violations, no shape inside its outline, route time %.1f s" \
    [llength [dict keys $signals]] $seconds]
exit 0
