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

        # Only the labelled rectangle of each port is its PIN, and the rest
        # of the net goes under OBS with the other wiring.
        lef write $lef -pinonly
        if {![file exists $lef] || [file size $lef] == 0} {
            error "Magic wrote no $lef"
        }
        set_outline $lef $cell $extent
        puts "wrote $lef"
    }
} message]} {
    puts -nonewline stderr "lef: $message\n"
    exit 1
}
quit -noprompt
