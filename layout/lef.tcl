# ============================================================================
# lef.tcl    LEF views of mixer_bias and mixer
# ============================================================================

# Magic keeps running after a script error, so every failure leaves by exit 1.

set root [file dirname [file dirname [file normalize [info script]]]]
set mag_dir [file join $root build mag]
set out_dir [file join $root build lef]

# ----------------------------------------------------------------------------
# GDS extent
# ----------------------------------------------------------------------------

# Names of the layers that the tech's gdsii output style writes.
proc output_layers {} {
    set channel [open [magic::tech filename] r]
    set text [read $channel]
    close $channel
    set section ""
    set style ""
    set layers {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            cifoutput { set section output }
            end       { set section "" }
            style     { set style [lindex $words 1] }
            layer {
                if {$section eq "output" && $style eq "gdsii" && [lindex $words 1] ni $layers} {
                    lappend layers [lindex $words 1]
                }
            }
        }
    }
    if {![llength $layers]} {
        error "[magic::tech filename] has no gdsii output style"
    }
    return $layers
}

# Rectangle round all that the loaded cell writes to GDS, in internal units
# of 5 nm.  Magic grows the implants round the taps only on output, so the
# GDS reaches past the cell's own bounding box.  Each output layer is drawn
# as feedback over the cell and a margin, and the areas that Magic saves
# are joined, because feedback find would print a line for each of many
# thousand areas.
proc gds_extent {cell layers scratch} {
    magic::select top cell
    magic::box grow c 10um
    magic::feedback clear
    foreach layer $layers {
        magic::cif see $layer
    }
    file delete -force $scratch
    magic::feedback save $scratch
    magic::feedback clear
    set channel [open $scratch r]
    set text [read $channel]
    close $channel
    file delete $scratch

    set extent ""
    foreach {whole x1 y1 x2 y2} [regexp -all -inline -line {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text] {
        if {$extent eq ""} {
            set extent [list $x1 $y1 $x2 $y2]
        } else {
            lassign $extent ex1 ey1 ex2 ey2
            set extent [list [expr {min($x1, $ex1)}] [expr {min($y1, $ey1)}] \
                [expr {max($x2, $ex2)}] [expr {max($y2, $ey2)}]]
        }
    }
    if {$extent eq ""} {
        error "Magic writes nothing to GDS for $cell"
    }
    return $extent
}

# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

# Set ORIGIN and SIZE of the macro to the GDS extent.  Magic reads the
# FIXED_BBOX property in 10 nm steps, which cannot hold the 5 nm edges of the
# implants, so the two lines are rewritten after the write instead.
proc set_outline {path cell extent} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    lassign [lmap value $extent {expr {$value * 0.005}}] x1 y1 x2 y2
    if {![regexp {ORIGIN (-?[\d.]+) (-?[\d.]+) ;\n\s*SIZE ([\d.]+) BY ([\d.]+) ;} $text -> ox oy width height]} {
        error "$path has no ORIGIN and SIZE for $cell"
    }
    if {-$ox < $x1 - 1e-6 || -$oy < $y1 - 1e-6 || $width - $ox > $x2 + 1e-6 || $height - $oy > $y2 + 1e-6} {
        error "the bounding box of $cell reaches past its GDS extent"
    }
    set outline [format "ORIGIN %.3f %.3f ;\n  SIZE %.3f BY %.3f ;" \
        [expr {-$x1}] [expr {-$y1}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    regsub {ORIGIN [^;]*;\n\s*SIZE [^;]*;} $text $outline text
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# ----------------------------------------------------------------------------
# Hard macro
# ----------------------------------------------------------------------------
# A cell with a prBoundary (Magic's FIXED_BBOX property) is a hard macro:
# its view blocks the whole outline on every routing layer that the cell
# draws, less a clearance round each pin, and each PIN is the labelled
# rectangle of its port, which the layout scripts put on the outline.  Magic's
# `lef write -hide` gives the pins' direction, use and antenna figures, and
# the layers, but its pins are the whole wire on the pin's layer and its
# blockage each layer's own extent, so both are written here instead.

# Magic's layer names, as the LEF names them, of the routing layers.
set ::routing_layers {locali li1 metal1 met1 metal2 met2 metal3 met3 metal4 met4 metal5 met5}

# Clearance in nm round a pin in its layer's blockage: the layer's spacing
# to a wide shape (li.3, m1.3b, m2.3b, m3.3d, m4.5b, m5.2, as the kit's
# technology LEF gives them for a width of 3 um or more), since the blockage
# is wide, so that a wire as wide as the pin may run onto it from the
# outline.
set ::pin_clearance {li1 170 met1 280 met2 280 met3 400 met4 400 met5 1600}

proc nm {um} { return [expr {int(round($um * 1000.0))}] }
proc um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }

# The prBoundary of the loaded cell in nm, or "" when it has none.
proc outline_nm {cell} {
    if {[catch {magic::property FIXED_BBOX} box] || [llength $box] != 4} {
        return ""
    }
    # The property is in Magic's units of 10 nm.
    return [lmap value $box {expr {$value * 10}}]
}

# Port labels of a cell from its .mag file: list of {name layer x1 y1 x2 y2}
# in nm, LEF layer names.
proc port_labels {mag} {
    set channel [open $mag r]
    set lines [split [read $channel] \n]
    close $channel
    set scale 10.0
    set labels {}
    set pending ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {10.0 * $numerator / $denominator}]
        } elseif {[regexp {^[rf]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (?:.* )?(\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set pending [list $name $layer $x1 $y1 $x2 $y2]
        } elseif {[string match "port *" $line] && $pending ne ""} {
            lassign $pending name layer x1 y1 x2 y2
            if {![dict exists $::routing_layers $layer]} {
                error "$mag: port $name is labelled on $layer, no routing layer"
            }
            lappend labels [list $name [dict get $::routing_layers $layer] \
                {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {int(round($value * $scale))}}]]
            set pending ""
        } else {
            set pending ""
        }
    }
    return $labels
}

# The rectangle r less a list of rectangles, as rectangles: cut into slabs
# at every y edge, each slab's free stretches taken, and a stretch joined
# to the one below when both have the same x.
proc subtract {r holes} {
    lassign $r ox1 oy1 ox2 oy2
    set ys [list $oy1 $oy2]
    foreach hole $holes {
        foreach y [lrange $hole 1 1] { lappend ys [expr {min(max($y, $oy1), $oy2)}] }
        foreach y [lrange $hole 3 3] { lappend ys [expr {min(max($y, $oy1), $oy2)}] }
    }
    set ys [lsort -integer -unique $ys]
    set open [dict create]   ;# "xa xb" -> y where its rectangle starts
    set out {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set cuts {}
        foreach hole $holes {
            lassign $hole hx1 hy1 hx2 hy2
            if {$hy1 <= $ya && $hy2 >= $yb && $hx2 > $ox1 && $hx1 < $ox2} {
                lappend cuts [list [expr {max($hx1, $ox1)}] [expr {min($hx2, $ox2)}]]
            }
        }
        set free {}
        set x $ox1
        foreach cut [lsort -integer -index 0 $cuts] {
            lassign $cut cx1 cx2
            if {$cx1 > $x} { lappend free [list $x $cx1] }
            set x [expr {max($x, $cx2)}]
        }
        if {$x < $ox2} { lappend free [list $x $ox2] }
        set next [dict create]
        foreach stretch $free {
            if {[dict exists $open $stretch]} {
                dict set next $stretch [dict get $open $stretch]
                dict unset open $stretch
            } else {
                dict set next $stretch $ya
            }
        }
        dict for {stretch y} $open {
            lappend out [list [lindex $stretch 0] $y [lindex $stretch 1] $ya]
        }
        set open $next
    }
    dict for {stretch y} $open {
        lappend out [list [lindex $stretch 0] $y [lindex $stretch 1] $oy2]
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 $out]]
}

# Rewrite the view that `lef write -hide` wrote at path: ORIGIN and SIZE
# from the outline, each PIN's ports from the labels, and the OBS.
proc hard_macro {path cell outline labels} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Routing layers that Magic's view names
    set layers {}
    foreach line $lines {
        if {[regexp {^\s*LAYER (\S+) ;} $line -> layer] && $layer in [dict values $::routing_layers]
                && $layer ni $layers} {
            lappend layers $layer
        }
    }
    set layers [lmap layer [dict values $::routing_layers] {
        expr {$layer in $layers ? $layer : [continue]}
    }]
    if {![llength $layers]} {
        error "$path names no routing layer"
    }

    lassign $outline ox1 oy1 ox2 oy2
    set out {}
    set state top
    set pins {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- $state {
            top {
                if {[lindex $words 0] eq "ORIGIN"} {
                    lappend out "  ORIGIN [um [expr {-$ox1}]] [um [expr {-$oy1}]] ;"
                } elseif {[lindex $words 0] eq "SIZE"} {
                    lappend out "  SIZE [um [expr {$ox2 - $ox1}]] BY [um [expr {$oy2 - $oy1}]] ;"
                } elseif {[lindex $words 0] eq "PIN"} {
                    set pin [lindex $words 1]
                    lappend pins $pin
                    lappend out $line
                    set state pin
                } elseif {[lindex $words 0] eq "OBS"} {
                    set state obs
                } elseif {$words eq [list END $cell]} {
                    lappend out "  OBS"
                    foreach layer $layers {
                        set holes {}
                        foreach label $labels {
                            lassign $label - layer_of
                            if {$layer_of ne $layer} { continue }
                            lappend holes [grow [lrange $label 2 5] [dict get $::pin_clearance $layer]]
                        }
                        lappend out "      LAYER $layer ;"
                        foreach r [subtract $outline $holes] {
                            lappend out "        RECT [join [lmap value $r {um $value}] { }] ;"
                        }
                    }
                    lappend out "  END"
                    lappend out $line
                } else {
                    lappend out $line
                }
            }
            pin {
                if {[lindex $words 0] eq "PORT"} {
                    set state port
                } elseif {$words eq [list END $pin]} {
                    set found 0
                    foreach label $labels {
                        lassign $label name layer x1 y1 x2 y2
                        if {$name ne $pin} { continue }
                        lappend out "    PORT" "      LAYER $layer ;" \
                            "        RECT [um $x1] [um $y1] [um $x2] [um $y2] ;" "    END"
                        set found 1
                    }
                    if {!$found} {
                        error "PIN $pin of $cell has no port label"
                    }
                    lappend out $line
                    set state top
                } else {
                    lappend out $line
                }
            }
            port {
                if {$words eq "END"} { set state pin }
            }
            obs {
                if {$words eq "END"} { set state top }
            }
        }
    }
    foreach label $labels {
        if {[lindex $label 0] ni $pins} {
            error "$cell has a port [lindex $label 0] that Magic wrote no PIN for"
        }
    }
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel [join $out \n]
    close $channel
    file rename -force $temporary $path
}

proc grow {r by} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

if {[catch {
    file mkdir $out_dir
    cd $mag_dir
    crashbackups stop
    drc off
    set layers [output_layers]
    foreach cell {mixer_bias mixer} {
        set mag [file join $mag_dir $cell.mag]
        set lef [file join $out_dir $cell.lef]
        if {![file exists $mag]} {
            error "no $mag; run make layout first"
        }
        file delete -force $lef
        load $cell
        set extent [gds_extent $cell $layers [file join $out_dir $cell.feedback]]
        set outline [outline_nm $cell]

        if {$outline ne ""} {
            # A hard macro: the GDS must lie inside its prBoundary.
            lassign [lmap value $extent {expr {$value * 5}}] x1 y1 x2 y2
            lassign $outline ox1 oy1 ox2 oy2
            if {$x1 < $ox1 || $y1 < $oy1 || $x2 > $ox2 || $y2 > $oy2} {
                error "the GDS of $cell reaches past its prBoundary"
            }
            lef write $lef -hide
            if {![file exists $lef] || [file size $lef] == 0} {
                error "Magic wrote no $lef"
            }
            hard_macro $lef $cell $outline [port_labels $mag]
        } else {
            # Only the labelled rectangle of each port is its PIN, and the
            # rest of the net goes under OBS with the other wiring.
            lef write $lef -pinonly
            if {![file exists $lef] || [file size $lef] == 0} {
                error "Magic wrote no $lef"
            }
            set_outline $lef $cell $extent
        }
        puts "wrote $lef"
    }
} message]} {
    puts -nonewline stderr "lef: $message\n"
    exit 1
}
quit -noprompt
