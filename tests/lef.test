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
# (count of obstruction rectangles).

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

    set macro [dict create class "" origin "" size "" pins [dict create] obs 0]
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
                    dict incr macro obs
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
# dict: bbox {x1 y1 x2 y2}, labels {{name layer x y} ...}

proc read_gds {path cell} {
    lassign [run_program [python] [file join $::cases gds_outline.py] $path $cell] status output
    if {$status} {
        error "gds_outline.py failed on $path: $output"
    }
    set gds [dict create bbox "" labels {}]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^bbox (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            dict set gds bbox [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^label (\S+) (\S+) (\S+) (\S+)$} $line -> name layer x y]} {
            dict lappend gds labels [list $name $layer $x $y]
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
            [expr {[dict get $macro obs] > 0}]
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
} -result {{PIN IFP lies off its label at (-10.5250, 22.0800)}}

test lef-6 {the view of the other cell, named as this one, fails} -body {
    set path [altered mixer_bias as_mixer {mixer_bias} mixer]
    set faults [disagreements $path mixer]
    list [llength [lsearch -all -glob $faults {SIZE *}]] [lsearch -inline -glob $faults {PIN IOUT *}] \
        [lsearch -inline -glob $faults {PIN VDD *}]
} -result {2 {PIN IOUT has no label in the GDS} {PIN VDD is on met2, its label on met3}}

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

file delete -force $folder
cleanupTests
