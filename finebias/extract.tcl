# ============================================================================
# extract.tcl    nonlinear coefficients of one nfet_01v8 finger
# ============================================================================

namespace eval ::finebias::extract {
    variable root         [file dirname [file dirname [file normalize [info script]]]]
    variable model        sky130_fd_pr__nfet_01v8
    variable library      sky130A/libs.tech/combined/sky130.lib.spice
    variable order        6
    variable options      {reltol 1e-6 abstol 1e-15 vntol 1e-12}
    variable rounding     1e-9
    variable capacitances {cgs cgd cgb cdb csb cxdg cxdd cxbg cxbd}
    variable passives     {rl_ohms rl_ohms_per_um rg_ohms rw_ohms cin_farads well_f_per_um2 well_f_per_um mirror_gm_per_amp mirror_vsg}
    variable mirror_model sky130_fd_pr__pfet_01v8_lvt
    variable mim          sky130_fd_pr__cap_mim_m3_1
    # probe area of the well junction, um^2 and um
    variable probe_size   1000.0
}

proc ::finebias::extract::number {value} {
    return [format %.10g $value]
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# One axis of the grid.  Indices count window steps from the first sample,
# so the centres sit at half, half + ratio, half + 2 ratio ...
proc ::finebias::extract::axis {name range step half} {
    variable rounding
    if {[llength $range] != 3} {
        error "${name}_range is '$range', not {first last step}"
    }
    lassign $range first last spacing
    if {$spacing <= 0 || $last < $first} {
        error "${name}_range is '$range', not {first last step} with first <= last and step > 0"
    }
    set ratio [expr {round($spacing / $step)}]
    if {$ratio < 1 || abs($ratio * $step - $spacing) > $rounding} {
        error "${name}_range step $spacing is not a whole multiple of the window step $step"
    }
    set intervals [expr {round(($last - $first) / $spacing)}]
    if {abs($intervals * $spacing - ($last - $first)) > $rounding} {
        error "${name}_range '$range' does not end on a whole step"
    }
    set centres {}
    for {set i 0} {$i <= $intervals} {incr i} {
        lappend centres [expr {$half + $i * $ratio}]
    }
    return [dict create name $name step $step origin [expr {$first - $half * $step}] \
        centres $centres count [expr {$intervals * $ratio + 2 * $half + 1}]]
}

# Rounded to the picovolt, so that a centre at 0 V is written as 0.
proc ::finebias::extract::voltage {axis index} {
    return [expr {round(([dict get $axis origin] + $index * [dict get $axis step]) * 1e12) / 1e12}]
}

# Everything one extraction needs, from the corner, the design and the
# ranges.  Each finger owns half of the strip on either side, as Magic
# extracts the pair's inner fingers.
proc ::finebias::extract::settings {corner {ranges_path ""} {design_path ""} {limits_path ""} {length ""}} {
    variable model
    variable library
    variable order
    set conditions [::finebias::limits::corner $corner $limits_path]
    set ranges [::finebias::design::ranges $ranges_path]
    set sizes [::finebias::design::sizes $design_path]
    if {$length ne ""} {
        dict set sizes pair_length [::finebias::table::length $length [dict get $ranges pair_lengths]]
    }
    # The load's width is the designer's fixed choice; the sizer picks its length.
    dict set sizes load_width [dict get $ranges load_width]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it names the folder that holds sky130A"
    }

    set points [dict get $ranges window_points]
    if {$points % 2 == 0} {
        error "window_points is $points, not an odd number"
    }
    if {$points <= $order} {
        error "a window of $points points along each axis cannot fit order $order"
    }
    set steps [dict get $ranges window_steps]
    if {[llength $steps] != 3} {
        error "window_steps is '$steps', not {vgs vbs vds}"
    }
    foreach step $steps {
        if {$step <= 0} { error "window_steps is '$steps', not three steps above 0" }
    }
    set half [expr {$points / 2}]
    set axes [list \
        [axis vgs [dict get $ranges vgs_range] [lindex $steps 0] $half] \
        [axis vbs [dict get $ranges vbs_range] [lindex $steps 1] $half] \
        [axis vds [dict get $ranges vds_range] [lindex $steps 2] $half]]

    set width [dict get $ranges finger_width]
    set strip [dict get $ranges diffusion_strip]
    set length [dict get $sizes pair_length]
    set geometry [dict create w $width l $length nf 1 \
        ad [expr {$width * $strip / 2}] as [expr {$width * $strip / 2}] \
        pd [expr {$width + $strip}] ps [expr {$width + $strip}]]
    set instance "X1 d g 0 b $model"
    foreach key {w l nf ad as pd ps} {
        append instance " $key=[number [dict get $geometry $key]]"
    }

    set process [dict get $conditions process]
    return [dict create \
        corner     $corner \
        temp       [dict get $conditions temp] \
        vdd        [dict get $conditions vdd] \
        elements   [passive_elements $sizes $ranges $conditions] \
        mirror_amps [mirror_amps $sizes $conditions] \
        load_length [dict get $sizes load_length] \
        load_width  [dict get $sizes load_width] \
        half       $half \
        steps      $steps \
        axes       $axes \
        geometry   $geometry \
        strip      $strip \
        model_file "\$PDK_ROOT/$library" \
        section    $process \
        models     [list ".lib $::env(PDK_ROOT)/$library $process"] \
        instance   $instance \
        probe      "@m.x1.m$model"]
}

# The design's resistors and CIN, the load resistor once more at one micron
# longer, so that the sizer has its ohms per micron of length, two well junctions reverse biased by the
# supply, one with area only and one with as much perimeter, and one finger
# of the mirror's reference diode at its share of IREF, so that the engine
# and the mismatch estimates see the passives and the mirror as the kit
# gives them at this corner.
proc ::finebias::extract::passive_elements {sizes ranges conditions} {
    variable root
    variable mim
    variable probe_size
    variable mirror_model
    set vdd [dict get $conditions vdd]
    set lines [list ".include [file join $root benches pw2dn.spice]"]
    foreach {name width length} {rl load_width load_length rg gate_res_width gate_res_length rw well_res_width well_res_length} {
        set model [::finebias::emit::resistor_model $width [dict get $sizes $width]]
        lappend lines "v$name $name 0 0.1" "x$name $name 0 0 $model l=[number [dict get $sizes $length]]"
    }
    set model [::finebias::emit::resistor_model load_width [dict get $sizes load_width]]
    lappend lines "vrl_longer rl_longer 0 0.1" \
        "xrl_longer rl_longer 0 0 $model l=[number [expr {[dict get $sizes load_length] + 1.0}]]"
    lappend lines "vcin cin 0 0 ac 1" \
        "xcin cin 0 $mim w=[number [dict get $sizes cin_width]] l=[number [dict get $sizes cin_length]]"
    lappend lines "vwell well 0 [number [expr {-$vdd}]] ac 1" \
        "xwell well 0 pw2dn_junction area=[number $probe_size] perim=0" \
        "vedge edge 0 [number [expr {-$vdd}]] ac 1" \
        "xedge edge 0 pw2dn_junction area=[number $probe_size] perim=[number $probe_size]"
    set width [dict get $ranges mirror_finger_width]
    set strip [dict get $ranges diffusion_strip]
    set area [number [expr {$width * $strip / 2}]]
    set perimeter [number [expr {$width + $strip}]]
    lappend lines "vmir mir_s 0 [number $vdd]" \
        "xmir mir_d mir_d mir_s mir_s $mirror_model w=[number $width] l=[number [dict get $sizes mirror_length]] nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter" \
        "imir mir_d 0 [number [mirror_amps $sizes $conditions]]"
    return $lines
}

proc ::finebias::extract::mirror_amps {sizes conditions} {
    return [expr {[dict get $conditions params iref] / double([dict get $sizes mirror_ref_fingers])}]
}

# Control lines that print the passives as name = value.
proc ::finebias::extract::passive_control {settings} {
    variable probe_size
    variable mirror_model
    return [list "op" \
        "let rl_ohms = 0.1 / -i(vrl)" "let rg_ohms = 0.1 / -i(vrg)" "let rw_ohms = 0.1 / -i(vrw)" \
        "print rl_ohms rg_ohms rw_ohms" \
        "let rl_ohms_per_um = 0.1 / -i(vrl_longer) - rl_ohms" "print rl_ohms_per_um" \
        "let mirror_gm_per_amp = @m.xmir.m$mirror_model\[gm\] / [number [dict get $settings mirror_amps]]" \
        "let mirror_vsg = v(mir_s) - v(mir_d)" \
        "print mirror_gm_per_amp mirror_vsg" \
        "ac lin 1 1e6 1e6" \
        "let cin_farads = imag(-i(vcin)) / (2 * pi * 1e6)" \
        "let well_f_per_um2 = imag(-i(vwell)) / (2 * pi * 1e6 * [number $probe_size])" \
        "let well_f_per_um = imag(i(vwell) - i(vedge)) / (2 * pi * 1e6 * [number $probe_size])" \
        "print cin_farads well_f_per_um2 well_f_per_um"]
}

# Passive values from the log, each printed once as a finite number above 0.
proc ::finebias::extract::read_passives {settings text} {
    variable passives
    set found [dict create]
    foreach name $passives {
        set matches [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $matches] != 2} {
            error "ngspice at corner [dict get $settings corner] printed no single $name"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} good] || !$good} {
            error "ngspice at corner [dict get $settings corner] printed $name = $value, not a finite value above 0"
        }
        dict set found $name $value
    }
    return $found
}

# ----------------------------------------------------------------------------
# ngspice deck
# ----------------------------------------------------------------------------

# Drain-current samples on every window, then the operating-point
# capacitances at every centre.  The vds loop visits the windows only,
# because its centres lie far apart, while vgs and vbs are swept whole.
proc ::finebias::extract::deck {settings} {
    variable options
    lassign [dict get $settings axes] gate body drain
    set lines [list "* generated by bin/finebias extract: one finger at corner [dict get $settings corner]"]
    lappend lines {*}[dict get $settings models]
    lappend lines ".temp [dict get $settings temp]"
    set option ".option"
    dict for {key value} $options { append option " $key=$value" }
    lappend lines $option
    lappend lines "vg g 0 0" "vb b 0 0" "vd d 0 0"
    lappend lines [dict get $settings instance]
    set probe [dict get $settings probe]
    if {$probe ne ""} {
        lappend lines {*}[dict get $settings elements]
    }

    lappend lines ".control" "set numdgt=15" "set wr_singlescale" "set appendwrite"
    lappend lines "foreach vds [lmap index [drain_indices $settings] {number [voltage $drain $index]}]"
    lappend lines "  alter vd dc = \$vds"
    lappend lines "  dc vg [sweep $gate] vb [sweep $body]"
    lappend lines "  let id = -i(vd)"
    lappend lines "  wrdata sweep.dat v(d) v(b) id"
    lappend lines "  destroy all"
    lappend lines "end"

    if {$probe ne ""} {
        set names {cgs cgso cgd cgdo cgb cgbo cdb capbd csb capbs cdg cdd cbg cbd}
        lappend lines "save all [join [lmap name $names {string cat $probe \[ $name \]}]]"
        lappend lines "foreach vbs [lmap index [dict get $body centres] {number [voltage $body $index]}]"
        lappend lines "  alter vb dc = \$vbs"
        lappend lines "  dc vg [sweep $gate centres] vd [sweep $drain centres]"
        lappend lines "  let id = -i(vd)"
        # BSIM4 reports intrinsic charge derivatives, negative between two
        # nodes, with the overlap and junction parts apart.
        foreach {name intrinsic outer} {cgs cgs cgso  cgd cgd cgdo  cgb cgb cgbo  cdb cdb capbd  csb csb capbs} {
            lappend lines "  let $name = $probe\[$outer\] - $probe\[$intrinsic\]"
        }
        # The five capacitances make a reciprocal matrix, while the drain and
        # bulk rows of the intrinsic charges are not: cx holds what those rows
        # carry beyond it, at (drain, gate), (drain, drain), (bulk, gate) and
        # (bulk, drain).  The gate row and the bulk diagonal need none.
        foreach {name first second} {cxdg cdg cgd  cxbg cbg cgb  cxbd cbd cdb} {
            lappend lines "  let $name = $probe\[$first\] - $probe\[$second\]"
        }
        lappend lines "  let cxdd = $probe\[cdd\] + $probe\[cgd\] + $probe\[cdb\]"
        lappend lines "  wrdata capacitance.dat v(b) v(d) id cgs cgd cgb cdb csb cxdg cxdd cxbg cxbd"
        lappend lines "  destroy all"
        lappend lines "end"
        lappend lines {*}[passive_control $settings]
    }
    lappend lines "echo finebias: sweeps complete" ".endc" ".end" ""
    return [join $lines \n]
}

# Start, stop and step of a dc sweep over every sample of an axis, or over
# its centres.  The stop lies half a step beyond the last point, so that
# rounding neither drops nor adds a point.
proc ::finebias::extract::sweep {axis {which samples}} {
    set step [dict get $axis step]
    if {$which eq "centres"} {
        set centres [dict get $axis centres]
        set first [lindex $centres 0]
        set last [lindex $centres end]
        if {[llength $centres] > 1} {
            set step [expr {$step * ([lindex $centres 1] - $first)}]
        }
    } else {
        set first 0
        set last [expr {[dict get $axis count] - 1}]
    }
    return [list [number [voltage $axis $first]] [number [expr {[voltage $axis $last] + $step / 2}]] [number $step]]
}

# vds samples of every window, in rising order.
proc ::finebias::extract::drain_indices {settings} {
    set drain [lindex [dict get $settings axes] 2]
    set half [dict get $settings half]
    set found {}
    foreach centre [dict get $drain centres] {
        for {set i -$half} {$i <= $half} {incr i} { lappend found [expr {$centre + $i}] }
    }
    return [lsort -integer -unique $found]
}

# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

# Run one deck in its own folder with one thread, after removing the
# outputs of an earlier run, and return the log.  A failed start, a non-zero
# exit, an error line in the log or a missing closing line fails.
proc ::finebias::extract::batch {folder deck outputs corner closing what} {
    file mkdir $folder
    foreach name [concat $outputs ngspice.log] {
        file delete -force [file join $folder $name]
    }
    write_file [file join $folder deck.sp] $deck
    write_file [file join $folder .spiceinit] "set num_threads=1\n"

    set log [file join $folder ngspice.log]
    set here [pwd]
    set saved {}
    foreach {key value} [list SPICE_USERINIT_DIR [file normalize $folder] OMP_NUM_THREADS 1] {
        if {[info exists ::env($key)]} { lappend saved $key $::env($key) }
        set ::env($key) $value
    }
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} message options]
    } finally {
        cd $here
        unset ::env(SPICE_USERINIT_DIR) ::env(OMP_NUM_THREADS)
        array set ::env $saved
    }
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "ngspice did not start: [lindex [split $message \n] 0]"
        }
        error "ngspice failed at corner $corner (exit status [lindex [dict get $options -errorcode] 2]), see $log"
    }
    set text [read_file $log]
    if {[regexp -line -nocase {^.*\m(error|fatal|aborted|no convergence|singular)\M.*$} $text line]} {
        error "ngspice at corner $corner: [string trim $line], see $log"
    }
    if {[lsearch -exact [split $text \n] $closing] < 0} {
        error "ngspice at corner $corner stopped before the end of $what, see $log"
    }
    return $text
}

# Run the deck in its own folder with one thread.  Returns the samples and,
# when the device has a probe, the capacitances at each centre and the
# design's passives.
proc ::finebias::extract::simulate {settings folder} {
    set text [batch $folder [deck $settings] {sweep.dat capacitance.dat} [dict get $settings corner] \
        "finebias: sweeps complete" "the sweeps"]

    set samples [read_sweep $settings [file join $folder sweep.dat]]
    set capacitance {}
    set passives {}
    if {[dict get $settings probe] ne ""} {
        set capacitance [read_capacitance $settings [file join $folder capacitance.dat]]
        set passives [read_passives $settings $text]
    }
    return [list $samples $capacitance $passives]
}

# One row of a wrdata file: the numbers, checked to be finite.
proc ::finebias::extract::fields {path number line count} {
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != $count} {
        error "[file tail $path] line $number has [llength $values] fields, not $count: '[string range $line 0 60]'"
    }
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) <= 1e6}} finite] || !$finite} {
            error "[file tail $path] line $number: '$value' is not a finite number"
        }
    }
    return $values
}

proc ::finebias::extract::expect {path number name found wanted} {
    variable rounding
    if {abs($found - $wanted) > $rounding} {
        error "[file tail $path] line $number: $name is $found where the sweep puts [number $wanted]"
    }
}

# Drain currents in the deck's order: vgs fastest, then vbs, then the vds
# samples.  Every row's vgs and the vbs and vds of every line of vgs are
# checked against the grid, so a short, long or shuffled file fails.  The
# file is read as one flat list for speed, and a fault is then located line
# by line.
proc ::finebias::extract::read_sweep {settings path} {
    variable rounding
    lassign [dict get $settings axes] gate body drain
    set drains [lmap index [drain_indices $settings] {voltage $drain $index}]
    set gates [lmap g [lseq [dict get $gate count]] {voltage $gate $g}]
    set bodies [lmap b [lseq [dict get $body count]] {voltage $body $b}]
    if {![file exists $path]} {
        error "ngspice wrote no [file tail $path]"
    }
    set text [read_file $path]

    set samples {}
    set good [expr {![catch {llength $text} words]
        && $words == 4 * [llength $gates] * [llength $bodies] * [llength $drains]}]
    if {$good} {
        set g 0
        set b 0
        set d 0
        set last [expr {[llength $gates] - 1}]
        set good [expr {![catch {
            foreach {vg vd vb id} $text {
                if {abs($vg - [lindex $gates $g]) > $rounding || !(abs($id) < 1.0)} {
                    error mismatch
                }
                if {$g == 0 && (abs($vb - [lindex $bodies $b]) > $rounding
                        || abs($vd - [lindex $drains $d]) > $rounding)} {
                    error mismatch
                }
                lappend samples $id
                if {$g < $last} {
                    incr g
                } else {
                    set g 0
                    if {[incr b] == [llength $bodies]} { set b 0; incr d }
                }
            }
        }]}]
    }
    if {!$good} {
        locate_fault $path $text $gates $bodies $drains
    }
    return $samples
}

# Name the first row of a sweep file that does not fit the grid.
proc ::finebias::extract::locate_fault {path text gates bodies drains} {
    set lines [split [string trimright $text \n] \n]
    set expected [expr {[llength $gates] * [llength $bodies] * [llength $drains]}]
    set number 0
    foreach vds $drains {
        foreach vbs $bodies {
            foreach vgs $gates {
                if {$number >= [llength $lines]} {
                    error "[file tail $path] ends after $number rows where the sweep has $expected"
                }
                set line [lindex $lines $number]
                incr number
                lassign [fields $path $number $line 4] vg vd vb id
                expect $path $number vgs $vg $vgs
                expect $path $number vbs $vb $vbs
                expect $path $number vds $vd $vds
                if {!(abs($id) < 1.0)} {
                    error "[file tail $path] line $number: drain current $id A is out of range"
                }
            }
        }
    }
    if {[llength $lines] != $expected} {
        error "[file tail $path] has [llength $lines] rows where the sweep has $expected"
    }
    error "[file tail $path] cannot be read"
}

proc ::finebias::extract::lseq {count} {
    set found {}
    for {set i 0} {$i < $count} {incr i} { lappend found $i }
    return $found
}

# Capacitances keyed by centre indices "gate,body,drain".
proc ::finebias::extract::read_capacitance {settings path} {
    variable capacitances
    lassign [dict get $settings axes] gate body drain
    set expected [expr {[llength [dict get $gate centres]] * [llength [dict get $body centres]] \
        * [llength [dict get $drain centres]]}]
    if {![file exists $path]} {
        error "ngspice wrote no [file tail $path]"
    }
    set lines [split [string trimright [read_file $path] \n] \n]
    if {[llength $lines] != $expected} {
        error "[file tail $path] has [llength $lines] rows where the sweep has $expected"
    }

    set found [dict create]
    set number 0
    foreach b [dict get $body centres] {
        foreach d [dict get $drain centres] {
            foreach g [dict get $gate centres] {
                set line [lindex $lines $number]
                incr number
                set values [fields $path $number $line [expr {4 + [llength $capacitances]}]]
                lassign $values vg vb vd id
                expect $path $number vgs $vg [voltage $gate $g]
                expect $path $number vbs $vb [voltage $body $b]
                expect $path $number vds $vd [voltage $drain $d]
                dict set found $g,$b,$d [lrange $values 3 end]
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------

# Table rows, vgs slowest and vds fastest: the biases, the centre current,
# the 34 coefficients and, when present, the capacitances.
proc ::finebias::extract::fit {settings samples capacitance} {
    variable order
    lassign [dict get $settings axes] gate body drain
    set half [dict get $settings half]
    set rows [::finebias::fit::fold_rows [::finebias::fit::pseudo_inverse $half [dict get $settings steps] $order] $half]

    set across [dict get $gate count]
    set plane [expr {$across * [dict get $body count]}]
    set offsets {}
    for {set w -$half} {$w <= $half} {incr w} {
        for {set v -$half} {$v <= $half} {incr v} {
            for {set u -$half} {$u <= $half} {incr u} {
                lappend offsets [expr {$u + $across * $v + $plane * $w}]
            }
        }
    }
    set position [dict create]
    foreach index [drain_indices $settings] {
        dict set position $index [dict size $position]
    }

    set table {}
    foreach g [dict get $gate centres] {
        foreach b [dict get $body centres] {
            foreach d [dict get $drain centres] {
                set base [expr {$g + $across * $b + $plane * [dict get $position $d]}]
                set window [lmap offset $offsets {lindex $samples [expr {$base + $offset}]}]
                set id [lindex $samples $base]
                set row [list [voltage $gate $g] [voltage $body $b] [voltage $drain $d] $id]
                lappend row {*}[::finebias::fit::apply $rows $window $half]
                if {[dict size $capacitance]} {
                    set values [dict get $capacitance $g,$b,$d]
                    check_current $settings $row [lindex $values 0]
                    lappend row {*}[lrange $values 1 end]
                }
                lappend table $row
            }
        }
    }
    return $table
}

# The centre current of both sweeps must agree, which catches a sweep
# written against the wrong bias.
proc ::finebias::extract::check_current {settings row other} {
    lassign $row vgs vbs vds id
    if {abs($id - $other) > 1e-6 * abs($id) + 1e-14} {
        error "corner [dict get $settings corner]: the sweeps disagree at vgs $vgs, vbs $vbs, vds $vds ($id against $other A)"
    }
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc ::finebias::extract::header {settings} {
    variable capacitances
    variable order
    set geometry [dict get $settings geometry]
    set words [list "corner=[dict get $settings corner]" "temp=[dict get $settings temp]" \
        "model=[dict get $settings model_file]" "section=[dict get $settings section]" \
        "device=[lindex [dict get $settings instance] 5]"]
    foreach key {w l nf ad as pd ps} {
        lappend words "$key=[number [dict get $geometry $key]]"
    }
    lappend words "rl_width=[number [dict get $settings load_width]]" \
        "rl_length=[number [dict get $settings load_length]]"
    if {[dict exists $settings passives]} {
        dict for {name value} [dict get $settings passives] {
            lappend words "$name=[number $value]"
        }
    }
    lappend words "strip=[number [dict get $settings strip]]" \
        "(half of a shared diffusion strip on either side of the finger, as the layout draws it)" \
        "window=[expr {2 * [dict get $settings half] + 1}]" \
        "steps=[join [dict get $settings steps] ,]" "order=$order" "units=V,A,A/V^n,F"
    set columns [list vgs vbs vds id]
    foreach term [::finebias::fit::terms] { lappend columns [::finebias::fit::name $term] }
    if {[dict get $settings probe] ne ""} { lappend columns {*}$capacitances }
    return [list "# generated by bin/finebias extract: [join $words { }]" [join $columns \t]]
}

proc ::finebias::extract::text {settings table} {
    set lines [header $settings]
    foreach row $table {
        lassign $row vgs vbs vds
        set cells [list [format %.6g $vgs] [format %.6g $vbs] [format %.6g $vds]]
        foreach value [lrange $row 3 end] { lappend cells [format %.9g $value] }
        lappend lines [join $cells \t]
    }
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Extract one corner into out, written under a temporary name and renamed.
# An older table is removed first, so a failed run leaves none behind.  The
# ngspice folder beside the table is kept after a failure for its log.
proc ::finebias::extract::run {corner out {ranges_path ""} {design_path ""} {length ""}} {
    set start [clock milliseconds]
    set settings [settings $corner $ranges_path $design_path "" $length]
    file delete -force $out
    set folder [file rootname $out].run
    lassign [simulate $settings $folder] samples capacitance passives
    dict set settings passives $passives
    set table [fit $settings $samples $capacitance]

    set temporary $out.[pid].tmp
    try {
        write_file $temporary [text $settings $table]
        file rename -force $temporary $out
    } on error {message} {
        file delete -force $temporary
        error $message
    }
    file delete -force $folder
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "extract %s: %s C, L = %s um, %d points in %.1f s, wrote %s" \
        $corner [dict get $settings temp] [number [dict get $settings geometry l]] [llength $table] $seconds $out]
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::finebias::extract::read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::finebias::extract::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}
