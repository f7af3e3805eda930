# ============================================================================
# lef.test    LEF views against the GDS and the port table
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project finebias emit.tcl]

set folder [scratch lef]

# SIZE and ORIGIN may differ from the GDS by under half the 5 nm grid, which
# the three decimals of the LEF cannot show.
set tolerance 0.0025

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE names no Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

proc built {kind cell} {
    set path [file join $::project build $kind $cell.$kind]
    if {![file exists $path]} {
        error "no $path: run make lef first"
    }
    return $path
}

# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------
# Reads the one macro of a file as Magic writes it, a statement a line, and
# fails on any line that it does not read.  Returns a dict: class, origin,
# size, pins (name -> direction, use, rects of {layer x1 y1 x2 y2}) and obs
# (obstruction rectangles, each {layer x1 y1 x2 y2}).

proc numbers {values where} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$where: '$value' is not a number"
        }
    }
    return $values
}

proc read_lef {path cell} {
    if {![file exists $path]} {
        error "no LEF file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set macro [dict create class "" origin "" size "" pins [dict create] obs {}]
    set state top
    set found 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "[file tail $path] line $number"
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} { continue }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set statement [expr {[lindex $words end] eq ";"}]
        set values [lrange $words 1 end-1]
        switch -- $state,$key {
            top,MACRO {
                if {[lindex $words 1] ne $cell || [llength $words] != 2} {
                    error "$where: MACRO [lrange $words 1 end], not $cell"
                }
                set state macro
                set found 1
            }
            top,END {
                if {$line ne "END LIBRARY"} { error "$where: '$line' outside a macro" }
                set state done
            }
            macro,CLASS   { dict set macro class [join $values] }
            macro,ORIGIN  { dict set macro origin [numbers $values $where] }
            macro,SIZE {
                if {[llength $values] != 3 || [lindex $values 1] ne "BY"} {
                    error "$where: SIZE is not W BY H"
                }
                dict set macro size [numbers [lreplace $values 1 1] $where]
            }
            macro,PIN {
                set pin [lindex $words 1]
                if {[dict exists $macro pins $pin]} { error "$where: PIN $pin twice" }
                dict set macro pins $pin [dict create direction "" use "" rects {}]
                set state pin
            }
            macro,OBS     { set state obs }
            macro,END {
                if {$line ne "END $cell"} { error "$where: '$line' inside MACRO $cell" }
                set state top
            }
            pin,DIRECTION { dict set macro pins $pin direction [join $values] }
            pin,USE       { dict set macro pins $pin use [join $values] }
            pin,PORT      { set state port }
            pin,END {
                if {$line ne "END $pin"} { error "$where: '$line' inside PIN $pin" }
                set state macro
            }
            port,LAYER - obs,LAYER { set layer [lindex $values 0] }
            port,RECT - obs,RECT {
                if {![info exists layer] || [llength $values] != 4 || !$statement} {
                    error "$where: RECT outside a layer or without four corners"
                }
                numbers $values $where
                if {$state eq "port"} {
                    dict with macro pins $pin {
                        lappend rects [list $layer {*}$values]
                    }
                } else {
                    dict lappend macro obs [list $layer {*}$values]
                }
            }
            port,END {
                if {$line ne "END"} { error "$where: '$line' inside a PORT" }
                unset -nocomplain layer
                set state pin
            }
            obs,END {
                if {$line ne "END"} { error "$where: '$line' inside OBS" }
                unset -nocomplain layer
                set state macro
            }
            default {
                # Other statements (VERSION, FOREIGN, ANTENNA*) carry
                # nothing that is checked here.
                if {!$statement || $state in {port obs} || $key in {MACRO PIN PORT OBS END}} {
                    error "$where: '$line' not read"
                }
            }
        }
    }
    if {!$found} {
        error "[file tail $path] has no MACRO $cell"
    }
    if {$state ne "done"} {
        error "[file tail $path] ends inside its $state, with no END LIBRARY"
    }
    foreach key {origin size} {
        if {[llength [dict get $macro $key]] != 2} {
            error "[file tail $path]: MACRO $cell has no [string toupper $key]"
        }
    }
    return $macro
}

# ----------------------------------------------------------------------------
# GDS measured with KLayout
# ----------------------------------------------------------------------------
# dict: bbox {x1 y1 x2 y2}, labels {{name layer x y} ...}, layers (routing
# layers drawn in the cell's hierarchy)

proc read_gds {path cell} {
    lassign [run_program [python] [file join $::cases gds_outline.py] $path $cell] status output
    if {$status} {
        error "gds_outline.py failed on $path: $output"
    }
    set gds [dict create bbox "" labels {} layers {}]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^bbox (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            dict set gds bbox [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^label (\S+) (\S+) (\S+) (\S+)$} $line -> name layer x y]} {
            dict lappend gds labels [list $name $layer $x $y]
        } elseif {[regexp {^layer (\S+)$} $line -> layer]} {
            dict lappend gds layers $layer
        } else {
            error "gds_outline.py: '$line' not read"
        }
    }
    if {[dict get $gds bbox] eq ""} {
        error "gds_outline.py gave no bounding box for $cell"
    }
    return $gds
}

# Each GDS is read once.
proc gds {cell} {
    if {![info exists ::gds_of($cell)]} {
        set ::gds_of($cell) [read_gds [built gds $cell] $cell]
    }
    return $::gds_of($cell)
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Disagreements of a LEF with the GDS of its cell, as a list of lines:
# the outline, and each PIN on exactly its label's layer and over the label.
proc disagreements {path cell} {
    set macro [read_lef $path $cell]
    set gds [gds $cell]
    set faults {}

    lassign [dict get $gds bbox] x1 y1 x2 y2
    lassign [dict get $macro origin] ox oy
    lassign [dict get $macro size] width height
    foreach {name lef drawn} [list \
        "ORIGIN x" $ox [expr {-$x1}] "ORIGIN y" $oy [expr {-$y1}] \
        "SIZE width" $width [expr {$x2 - $x1}] "SIZE height" $height [expr {$y2 - $y1}]] {
        if {abs($lef - $drawn) > $::tolerance} {
            lappend faults [format "%s %.3f, the GDS gives %.4f" $name $lef $drawn]
        }
    }

    dict for {pin data} [dict get $macro pins] {
        set labels [lsearch -all -inline -index 0 -exact [dict get $gds labels] $pin]
        set layers [lsort -unique [lmap rect [dict get $data rects] {lindex $rect 0}]]
        if {![llength $labels]} {
            lappend faults "PIN $pin has no label in the GDS"
            continue
        }
        foreach label $labels {
            lassign $label - layer x y
            if {$layers ne [list $layer]} {
                lappend faults "PIN $pin is on [join $layers {, }], its label on $layer"
                continue
            }
            set over 0
            foreach rect [dict get $data rects] {
                lassign $rect - rx1 ry1 rx2 ry2
                if {$x >= $rx1 - 1e-6 && $x <= $rx2 + 1e-6 && $y >= $ry1 - 1e-6 && $y <= $ry2 + 1e-6} {
                    set over 1
                }
            }
            if {!$over} {
                lappend faults "PIN $pin lies off its label at ($x, $y)"
            }
        }
    }
    return $faults
}

# The built LEF of a cell with every match of a pattern replaced, written
# to the scratch folder.
proc altered {cell name pattern replacement} {
    set channel [open [built lef $cell] r]
    set text [read $channel]
    close $channel
    if {![regsub -all $pattern $text $replacement text]} {
        error "$name: the built LEF of $cell has no match for $pattern"
    }
    set path [file join $::folder $name.lef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The built LEF with SIZE widened by a step in um.
proc widened {cell step} {
    set macro [read_lef [built lef $cell] $cell]
    lassign [dict get $macro size] width height
    altered $cell ${cell}_wide_$step {SIZE \S+ BY} [format "SIZE %.3f BY" [expr {$width + $step}]]
}

# ----------------------------------------------------------------------------
# The built views
# ----------------------------------------------------------------------------

test lef-1 {both LEF views agree with their GDS in outline and pin layers} -body {
    lmap cell {mixer_bias mixer} {
        list $cell [disagreements [built lef $cell] $cell]
    }
} -result {{mixer_bias {}} {mixer {}}}

test lef-2 {each cell is a block whose pins are the port table's, with its direction and use} -body {
    set results {}
    foreach cell {mixer_bias mixer} {
        set macro [read_lef [built lef $cell] $cell]
        set wanted {}
        foreach port [::finebias::emit::ports $cell] {
            lassign $port name direction use
            lappend wanted $name [string toupper $direction] [string toupper $use]
        }
        set found {}
        dict for {pin data} [dict get $macro pins] {
            lappend found $pin [dict get $data direction] [dict get $data use]
        }
        lappend results [dict get $macro class] [expr {$found eq $wanted ? "as the table" : $found}] \
            [expr {[llength [dict get $macro obs]] > 0}]
    }
    set results
} -result {BLOCK {as the table} 1 BLOCK {as the table} 1}

# ----------------------------------------------------------------------------
# Views that must fail
# ----------------------------------------------------------------------------

test lef-3 {a SIZE off by one grid step fails, one under half a step does not} -body {
    list [disagreements [widened mixer_bias 0.002] mixer_bias] [disagreements [widened mixer_bias 0.005] mixer_bias]
} -result {{} {{SIZE width 368.915, the GDS gives 368.9100}}}

test lef-4 {a pin on another layer than its label fails} -body {
    set path [altered mixer_bias iref_met3 {(PIN IREF\n(?:[^\n]*\n)*?\s*)LAYER met2} {\1LAYER met3}]
    disagreements $path mixer_bias
} -result {{PIN IREF is on met3, its label on met2}}

test lef-5 {a pin moved off its label fails} -body {
    set path [altered mixer ifp_moved {(PIN IFP\n(?:[^\n]*\n)*?\s*RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;} {\1\2 50.000 \4 51.000 ;}]
    disagreements $path mixer
} -result {{PIN IFP lies off its label at (-10.5250, 69.4000)}}

test lef-6 {the view of the other cell, named as this one, fails} -body {
    set path [altered mixer_bias as_mixer {mixer_bias} mixer]
    set faults [disagreements $path mixer]
    list [llength [lsearch -all -glob $faults {SIZE *}]] [lsearch -inline -glob $faults {PIN IOUT *}] \
        [lsearch -inline -glob $faults {PIN VDD *}]
} -result {2 {PIN IOUT has no label in the GDS} {PIN VDD is on met2, its label on met5}}

test lef-7 {a missing LEF fails with a message} -body {
    list [catch {disagreements [file join $folder none.lef] mixer} message] $message
} -match glob -result {1 {no LEF file */none.lef}}

test lef-8 {a cut-off LEF fails with the line it stops at} -body {
    list [catch {disagreements [file join $::cases cut_off.lef] mixer_bias} message] $message
} -result {1 {cut_off.lef line 13: RECT outside a layer or without four corners}}

test lef-9 {an empty LEF and one of another macro fail} -body {
    set empty [file join $folder empty.lef]
    close [open $empty w]
    list [catch {disagreements $empty mixer} message] $message \
        [catch {disagreements [built lef mixer_bias] mixer} message] $message
} -result {1 {empty.lef has no MACRO mixer} 1 {mixer_bias.lef line 5: MACRO mixer_bias, not mixer}}

# ----------------------------------------------------------------------------
# The hard macro's blockage
# ----------------------------------------------------------------------------
# mixer is a hard macro: on every routing layer that its GDS draws, each
# point of the outline must lie under OBS or within a pin of that layer
# grown by the clearance that layout/lef.tcl leaves round it (the layer's
# spacing to a wide shape in the kit's technology LEF).  No OBS may cover a
# pin, and every pin must touch the outline, where a router reaches it.

set clearance {li1 0.17 met1 0.28 met2 0.28 met3 0.4 met4 0.4 met5 1.6}

proc nm {value} { return [expr {int(round($value * 1000.0))}] }
proc um {value} { return [format %.3f [expr {$value / 1000.0}]] }

# The first stretch of r (nm) that no rectangle of a list covers, as
# {x1 y1 x2 y2}, or "" when they cover it all.  Taken slab by slab between
# the y edges, each slab's covered stretches joined from the left.
proc first_open {r rects} {
    lassign $r ox1 oy1 ox2 oy2
    set ys [list $oy1 $oy2]
    foreach rect $rects {
        foreach y [list [lindex $rect 1] [lindex $rect 3]] {
            if {$y > $oy1 && $y < $oy2} { lappend ys $y }
        }
    }
    set ys [lsort -integer -unique $ys]
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $ya && $y2 >= $yb && $x2 > $x1} { lappend spans [list $x1 $x2] }
        }
        set x $ox1
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x1 x2
            if {$x1 > $x} { break }
            set x [expr {max($x, $x2)}]
        }
        if {$x < $ox2} {
            set end $ox2
            foreach span $spans {
                if {[lindex $span 0] > $x} { set end [expr {min($end, [lindex $span 0])}] }
            }
            return [list $x $ya $end $yb]
        }
    }
    return ""
}

proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# Faults of a hard macro's view on the given routing layers, as lines.
proc obs_faults {path cell layers} {
    set macro [read_lef $path $cell]
    lassign [dict get $macro origin] ox oy
    lassign [dict get $macro size] width height
    set outline [list [nm [expr {-$ox}]] [nm [expr {-$oy}]] [nm [expr {$width - $ox}]] [nm [expr {$height - $oy}]]]
    lassign $outline x1 y1 x2 y2
    set faults {}
    foreach layer $layers {
        if {![dict exists $::clearance $layer]} {
            error "no clearance for layer $layer"
        }
        set grow [nm [dict get $::clearance $layer]]
        set cover {}
        set obs {}
        foreach rect [dict get $macro obs] {
            if {[lindex $rect 0] eq $layer} {
                lappend obs [lmap value [lrange $rect 1 4] {nm $value}]
            }
        }
        lappend cover {*}$obs
        dict for {pin data} [dict get $macro pins] {
            foreach rect [dict get $data rects] {
                if {[lindex $rect 0] ne $layer} { continue }
                set r [lmap value [lrange $rect 1 4] {nm $value}]
                lassign $r px1 py1 px2 py2
                lappend cover [list [expr {$px1 - $grow}] [expr {$py1 - $grow}] [expr {$px2 + $grow}] [expr {$py2 + $grow}]]
                foreach o $obs {
                    if {[overlap $o $r]} {
                        lappend faults "$layer: OBS ([join [lmap v $o {um $v}] { }]) covers PIN $pin"
                        break
                    }
                }
            }
        }
        set open [first_open $outline $cover]
        if {$open ne ""} {
            lassign $open ax1 ay1 ax2 ay2
            lappend faults "$layer: the OBS leaves ([um $ax1] [um $ay1]) to ([um $ax2] [um $ay2]) open"
        }
    }
    dict for {pin data} [dict get $macro pins] {
        set edge 0
        foreach rect [dict get $data rects] {
            lassign [lmap value [lrange $rect 1 4] {nm $value}] px1 py1 px2 py2
            if {$px1 <= $x1 || $py1 <= $y1 || $px2 >= $x2 || $py2 >= $y2} { set edge 1 }
        }
        if {!$edge} {
            lappend faults "PIN $pin does not reach the outline"
        }
    }
    return $faults
}

test lef-10 {the mixer's OBS covers its outline on every routing layer it draws, but its pins, which lie on the outline} -body {
    set layers [dict get [gds mixer] layers]
    list $layers [obs_faults [built lef mixer] mixer $layers]
} -result {{li1 met1 met2 met3 met4 met5} {}}

test lef-11 {a LEF whose OBS leaves a gap fails} -body {
    obs_faults [file join $::cases obs_gap.lef] mixer {met2 met3}
} -result {{met3: the OBS leaves (4.000 0.000) to (5.000 10.000) open}}

test lef-12 {the built view with one OBS rectangle of met3 left out fails} -body {
    set path [altered mixer obs_met3_gap {(\n  OBS\n(?:[^\n]*\n)*?\s*LAYER met3 ;\n)\s*RECT [^\n]*\n} {\1}]
    obs_faults $path mixer {met3}
} -match glob -result {{met3: the OBS leaves (* *) to (* *) open}}

test lef-13 {an OBS over a pin and a pin inside the outline fail} -body {
    set path [altered mixer obs_over_rf {(\n  OBS\n(?:[^\n]*\n)*?\s*LAYER met3 ;\n)} "\\1        RECT 389.000 35.000 390.920 37.000 ;\n"]
    set inside [altered mixer lop_inside {(PIN LOP\n(?:[^\n]*\n)*?\s*RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;} {\1\2 -20.000 \4 -19.000 ;}]
    list [obs_faults $path mixer {met3}] [obs_faults $inside mixer {met2}]
} -result {{{met3: OBS (389.000 35.000 390.920 37.000) covers PIN RF}} {{met2: OBS (-20.430 -30.320 390.920 69.900) covers PIN LOP} {met2: the OBS leaves (-0.930 -31.600) to (-0.130 -30.320) open} {PIN LOP does not reach the outline}}}

test lef-14 {a missing and a garbled view of the hard macro fail with a message} -body {
    set channel [open [built lef mixer] r]
    set text [read $channel]
    close $channel
    set garbled [file join $folder garbled.lef]
    set channel [open $garbled w]
    puts -nonewline $channel [string range $text 0 [expr {[string first "LAYER met4 ;\n        RECT" $text [string first "  OBS" $text]] + 30}]]
    close $channel
    list [catch {obs_faults [file join $folder none.lef] mixer {met3}} message] $message \
        [catch {obs_faults $garbled mixer {met3}} message] $message
} -match glob -result {1 {no LEF file */none.lef} 1 {garbled.lef line *: RECT outside a layer or without four corners}}

file delete -force $folder
cleanupTests
