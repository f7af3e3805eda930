#!/usr/bin/env tclsh
# ============================================================================
# iip3_vgs.tcl    IIP3 against gate bias over corners
# ============================================================================

namespace eval ::iip3_vgs {
    variable root        [file dirname [file dirname [file normalize [info script]]]]
    variable folder      build/studies/iip3_vgs
    variable half_span   0.150    ;# V, grid either side of the mirror's VGS
    variable grid_step   0.005    ;# V
    variable null_offset 0.025    ;# V, check points either side of the null
    variable checks      5        ;# check points a corner
    variable spacing     0.015    ;# V, least distance between check points
    variable iip3_ceiling 20.0    ;# dBm, top of the plot's IIP3 axis
    variable drain_floor 0.30     ;# V, least drain voltage over the LO cycle
}

foreach part {design limits fit emit complex table volterra reduce extract probe} {
    source [file join $::iip3_vgs::root finebias $part.tcl]
}
source [file join $::iip3_vgs::root benches fft_lib.tcl]

proc ::iip3_vgs::path {args} {
    variable root
    variable folder
    return [file join $root $folder {*}$args]
}

proc ::iip3_vgs::finite {value} {
    return [::fft::finite $value]
}

# ----------------------------------------------------------------------------
# IM3 null
# ----------------------------------------------------------------------------

# Gate voltages where the in-phase IM3 changes sign, ascending, by linear
# interpolation between grid points.  points is a list of {vgs im3} in any
# order, which must lie on one uniform grid without a gap.  A point of
# exactly zero is a null of its own.
proc ::iip3_vgs::nulls {points {step ""}} {
    variable grid_step
    if {$step eq ""} { set step $grid_step }
    if {[llength $points] < 2} {
        error "an IM3 curve needs two points or more, not [llength $points]"
    }
    foreach point $points {
        if {![string is list $point] || [llength $point] != 2 || ![finite [lindex $point 0]] || ![finite [lindex $point 1]]} {
            error "IM3 point '$point' is not a gate voltage and a level"
        }
    }
    set sorted [lsort -real -index 0 $points]
    set first [lindex $sorted 0 0]
    set index 0
    foreach point $sorted {
        set expected [expr {$first + $index * $step}]
        if {abs([lindex $point 0] - $expected) > 1e-3 * $step} {
            error [format "the IM3 curve has no point at %.4f V (next is %.4f V)" $expected [lindex $point 0]]
        }
        incr index
    }

    set found {}
    set previous {}
    foreach point $sorted {
        lassign $point vgs level
        if {$level == 0.0} {
            lappend found $vgs
        } elseif {$previous ne "" && [lindex $previous 1] != 0.0 && [lindex $previous 1] * $level < 0.0} {
            lassign $previous low below
            lappend found [expr {$low + ($vgs - $low) * $below / ($below - $level)}]
        }
        set previous $point
    }
    return $found
}

# The deepest null, where the IM3 level of the grid points beside it is
# least, or "" without one.  The in-phase part can also change sign where
# the IM3 phasor turns through its quadrature at a high level, which is
# no null, so depth decides and not distance.  points are {vgs level_dbm}.
proc ::iip3_vgs::deepest {nulls points {step ""}} {
    variable grid_step
    if {$step eq ""} { set step $grid_step }
    set best ""
    foreach null $nulls {
        set depth Inf
        foreach point $points {
            lassign $point vgs level
            if {abs($vgs - $null) <= $step * (1 + 1e-6)} {
                set depth [expr {min($depth, $level)}]
            }
        }
        if {$depth == Inf} {
            error [format "no IM3 level lies within a grid step of the null at %.4f V" $null]
        }
        if {$best eq "" || $depth < $best_depth} {
            set best $null
            set best_depth $depth
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

# The IM3 slope's bounds, those of the im3_slope row.
proc ::iip3_vgs::slope_bounds {{limits ""}} {
    if {$limits eq ""} { set limits [::finebias::limits::default_path] }
    set bounds [::finebias::limits::spec im3_slope $limits]
    if {![dict exists $bounds min] || ![dict exists $bounds max]} {
        error "the im3_slope row has no min and max"
    }
    return [list [dict get $bounds min] [dict get $bounds max]]
}

# The IIP3 to two decimals, or "no intercept" where the slope lies outside
# its bounds, so that no extrapolation stands on a slope that is not cubic.
proc ::iip3_vgs::intercept_text {iip3 slope bounds} {
    foreach {name value} [list IIP3 $iip3 slope $slope] {
        if {![finite $value]} {
            error "the $name '$value' is not a number"
        }
    }
    lassign $bounds low high
    if {$slope < $low || $slope > $high} {
        return "no intercept"
    }
    return [format %.2f $iip3]
}

# ----------------------------------------------------------------------------
# Engine
# ----------------------------------------------------------------------------

# Table and fitted half circuit of a corner from the probe files of a
# twotone run folder on a netlist.  With held set the gate's bias branch is
# the gate resistor alone, as VGATE leaves it.
proc ::iip3_vgs::circuit {corner folder netlist held} {
    variable root
    set conditions [dict merge [dict create corner $corner] [::finebias::limits::corner $corner]]
    lassign [::finebias::probe::design_circuit $root $corner $conditions] table circuit
    if {$held} {
        dict set circuit z_vb 0.0
    }
    set found [::finebias::probe::read_folder $folder $netlist [dict get $conditions params f_rf]]
    set circuit [::finebias::probe::fitted $table $circuit $found]
    return [list $table $circuit]
}

# The gate voltage that the fit found from the run's static drain.
proc ::iip3_vgs::fitted_vgs {table circuit} {
    return [dict get [::finebias::volterra::bias $table $circuit] vgs]
}

# Pumped figures at a fixed gate voltage with the gate held by VGATE, and
# the IM3 output's part in phase with the IF output.
proc ::iip3_vgs::engine {table circuit vgs {pin {}}} {
    dict unset circuit drain_dc
    dict set circuit vgs $vgs
    dict set circuit z_vb 0.0
    set result [::finebias::volterra::pumped $table $circuit $pin]
    lassign [dict get $result im3_phasor] im3_real im3_imaginary
    lassign [dict get $result if_phasor] if_real if_imaginary
    set size [expr {hypot($if_real, $if_imaginary)}]
    dict set result im3_inphase [expr {($im3_real * $if_real + $im3_imaginary * $if_imaginary) / $size}]
    return $result
}

# Measured figures of a twotone run folder: gain, IIP3, slopes and the tones
# of the lower level.
proc ::iip3_vgs::measured {folder corner} {
    set params [dict get [::finebias::limits::corner $corner] params]
    set paths [list [file join $folder window1.dat] [file join $folder window2.dat]]
    return [::fft::run $paths [dict get $params f_lo] [dict get $params f_rf] [dict get $params f_step]]
}

proc ::iip3_vgs::pin {lower} {
    return [list [dict get $lower rf] [dict get $lower rf_second]]
}

# The single run folder under a signoff sim output folder.
proc ::iip3_vgs::run_folder {out corner} {
    set folder [file join $out spec twotone ${corner}_vdd_1.0]
    if {![file isdirectory $folder]} {
        error "$folder: no twotone run folder"
    }
    return $folder
}

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

proc ::iip3_vgs::grid {centre} {
    variable half_span
    variable grid_step
    set count [expr {round($half_span / $grid_step)}]
    set points {}
    for {set index -$count} {$index <= $count} {incr index} {
        lappend points [expr {$centre + $index * $grid_step}]
    }
    return $points
}

# Engine figures over the grid about the mirror's VGS at one corner, from
# the block's own twotone run.  A point where the engine cannot place the
# pair (its drain leaves the table over the LO cycle) is written with the
# reason and no figures.  Below drain_floor, the drain's DC with the LO less
# its LO amplitude, the pair leaves saturation for part of the cycle and
# the engine's IM3 jumps by several dB from one grid point to the next, so
# such a point is out of the operating region too.
proc ::iip3_vgs::sweep {corner} {
    variable drain_floor
    set folder [run_folder [path block] $corner]
    lassign [circuit $corner $folder [file join $folder cells.spice] 0] table circuit
    set mirror [fitted_vgs $table $circuit]
    set pin [pin [dict get [measured $folder $corner] lower]]

    set lines [list [format "# generated by studies/iip3_vgs.tcl sweep %s: mirror_vgs=%.6f block=%s" \
        $corner $mirror [::finebias::limits::shown $folder]]]
    lappend lines [join {vgs vds drain_low gain_db im3_dbm iip3_dbm im3_inphase_v region} \t]
    foreach vgs [grid $mirror] {
        if {[catch {engine $table $circuit $vgs $pin} result]} {
            lappend lines [join [list [format %.6f $vgs] - - - - - - "out: [lindex [split $result \n] 0]"] \t]
            continue
        }
        set low [expr {[dict get $result vds] - [dict get $result drain_lo_volts]}]
        set region in
        if {$low < $drain_floor} {
            set region [format "out: the drain falls to %.3f V over the LO cycle" $low]
        }
        lappend lines [join [list [format %.6f $vgs] [format %.6f [dict get $result vds]] [format %.6f $low] \
            [format %.6f [dict get $result gain_db]] [format %.6f [dict get $result im3_dbm]] \
            [format %.6f [dict get $result iip3_dbm]] [format %.6e [dict get $result im3_inphase]] $region] \t]
    }
    set out [path engine $corner.tsv]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    return $out
}

# An engine sweep file as a dict: mirror, points (each a dict), in (the
# points inside the operating region).  A garbled line fails.
proc ::iip3_vgs::read_sweep {path} {
    if {![file readable $path]} {
        error "$path: no such sweep file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {mirror_vgs=(\S+)} [lindex $lines 0] -> mirror] || ![finite $mirror]} {
        error "$path: no mirror_vgs on the first line"
    }
    set names {vgs vds drain_low gain_db im3_dbm iip3_dbm im3_inphase_v region}
    if {[split [lindex $lines 1] \t] ne $names} {
        error "$path line 2: not the sweep's columns"
    }
    set points {}
    set inside {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $names] || ![finite [lindex $fields 0]]} {
            error "$path line $number: not a sweep row"
        }
        set point [dict create]
        foreach name $names value $fields { dict set point $name $value }
        if {[dict get $point region] eq "in"} {
            foreach name [lrange $names 1 end-1] {
                if {![finite [dict get $point $name]]} {
                    error "$path line $number: $name '[dict get $point $name]' is not a number"
                }
            }
            lappend inside $point
        } elseif {![string match "out: *" [dict get $point region]]} {
            error "$path line $number: region '[dict get $point region]' is neither in nor out"
        }
        lappend points $point
    }
    if {[llength $inside] < 2} {
        error "$path: fewer than two points inside the operating region"
    }
    return [dict create mirror $mirror points $points in $inside]
}

# ----------------------------------------------------------------------------
# Check points
# ----------------------------------------------------------------------------

# Transient gate voltages of one corner as {role vgs}: the mirror's VGS,
# both sides of the null where there is one, the rest spread over the
# operating region one grid step inside its ends, and the null itself.
proc ::iip3_vgs::check_points {sweep} {
    variable null_offset
    variable checks
    variable spacing
    variable grid_step
    set mirror [dict get $sweep mirror]
    set inside [dict get $sweep in]
    set nulls [nulls [lmap point $inside {list [dict get $point vgs] [dict get $point im3_inphase_v]}]]
    set null [deepest $nulls [lmap point $inside {list [dict get $point vgs] [dict get $point im3_dbm]}]]
    set low [expr {[dict get [lindex $inside 0] vgs] + $grid_step}]
    set high [expr {[dict get [lindex $inside end] vgs] - $grid_step}]

    set chosen [list [list mirror $mirror]]
    if {$null ne ""} {
        foreach sign {-1 1} role {below_null above_null} {
            lappend chosen [list $role [expr {$null + $sign * $null_offset}]]
        }
    }
    foreach fraction {0.0 1.0 0.25 0.75 0.5 0.125 0.875 0.375 0.625} {
        if {[distinct $chosen] >= $checks} { break }
        set vgs [expr {$low + $fraction * ($high - $low)}]
        set vgs [expr {$mirror + round(($vgs - $mirror) / $grid_step) * $grid_step}]
        set clear 1
        foreach other [concat [lmap point $chosen {lindex $point 1}] $null] {
            if {abs($other - $vgs) < $spacing} { set clear 0 }
        }
        if {$clear} {
            lappend chosen [list spread $vgs]
        }
    }
    if {$null ne ""} {
        lappend chosen [list null $null]
    }
    return $chosen
}

# Gate voltages of a list of {role vgs} that lie 1 mV or more apart.
proc ::iip3_vgs::distinct {chosen} {
    set seen {}
    foreach point $chosen {
        set vgs [lindex $point 1]
        if {![llength [lmap other $seen {expr {abs($other - $vgs) < 0.001 ? 1 : [continue]}}]]} {
            lappend seen $vgs
        }
    }
    return [llength $seen]
}

proc ::iip3_vgs::point_name {vgs} {
    return [string map {. p} [format v%.4f $vgs]]
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

# Run shell commands, at most jobs at once, each with its output to its own
# file.  Returns the exit status of each in order.
proc ::iip3_vgs::pool {commands outputs jobs} {
    variable pool_status
    variable pool_running
    array unset pool_status
    set pool_running 0
    set waiting [lmap command $commands output $outputs {list $command $output}]
    set index 0
    set total [llength $waiting]
    while {[llength $waiting] || $pool_running} {
        while {$pool_running < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting job]
            lassign $job command output
            file mkdir [file dirname $output]
            set channel [open |[list sh -c "$command > [list $output] 2>&1"] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::iip3_vgs::pool_done $channel $index]
            incr pool_running
            incr index
        }
        vwait ::iip3_vgs::pool_running
    }
    return [lmap position [lsort -integer [array names pool_status]] {set pool_status($position)}]
}

proc ::iip3_vgs::pool_done {channel index} {
    variable pool_status
    variable pool_running
    read $channel
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set pool_status($index) $status
    incr pool_running -1
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

proc ::iip3_vgs::sweeps {jobs} {
    variable root
    set corners [::finebias::limits::corners]
    set script [file join $root studies iip3_vgs.tcl]
    set commands [lmap corner $corners {format "tclsh %s sweep %s" $script $corner}]
    set outputs [lmap corner $corners {path engine $corner.log}]
    set statuses [pool $commands $outputs $jobs]
    set failed {}
    foreach corner $corners status $statuses output $outputs {
        if {$status} { lappend failed "$corner ([string trim [read_file $output]])" }
    }
    if {[llength $failed]} {
        error "the engine sweep failed at [join $failed {, }]"
    }
}

proc ::iip3_vgs::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The variant of a reduced RC netlist at one gate voltage, its devices
# found from the committed schematics.
proc ::iip3_vgs::write_variant {vgs input output} {
    variable root
    return [::gate_source::write $vgs $input $output [file join $root cells mixer.spice] [file join $root cells mixer_bias.spice]]
}

# Check points of every corner into plan.tsv, and the variant of each.
proc ::iip3_vgs::plan {} {
    variable root
    set lines [list "# generated by studies/iip3_vgs.tcl plan" [join {corner role vgs point} \t]]
    set written {}
    foreach corner [::finebias::limits::corners] {
        set sweep [read_sweep [path engine $corner.tsv]]
        foreach point [check_points $sweep] {
            lassign $point role vgs
            set name [point_name $vgs]
            lappend lines [join [list $corner $role [format %.4f $vgs] $name] \t]
            if {$name ni $written} {
                write_variant [format %.4f $vgs] [file join $root build rc mixer.spice] [path $name mixer.spice]
                file copy -force [file join $root cells mixer_bias.spice] [path $name mixer_bias.spice]
                lappend written $name
            }
        }
    }
    set channel [open [path plan.tsv] w]
    puts $channel [join $lines \n]
    close $channel
    return [llength $written]
}

proc ::iip3_vgs::read_plan {} {
    set lines [split [string trim [read_file [path plan.tsv]]] \n]
    if {[lindex $lines 1] ne [join {corner role vgs point} \t]} {
        error "[path plan.tsv] line 2: not the plan's columns"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 4 || ![finite [lindex $fields 2]]} {
            error "[path plan.tsv] line $number: not a plan row"
        }
        lappend rows [dict create corner [lindex $fields 0] role [lindex $fields 1] vgs [lindex $fields 2] point [lindex $fields 3]]
    }
    return $rows
}

# One signoff sim run for each planned point.  signoff sim exits 1 when a
# row misses, which a point far from the mirror's VGS will, so a run is
# judged by its windows in the report.
proc ::iip3_vgs::transients {jobs} {
    set commands {}
    set outputs {}
    foreach row [read_plan] {
        dict with row {}
        set out [path runs ${corner}_$point]
        file delete -force $out
        lappend commands [format "signoff sim studies/iip3_vgs.toml twotone --schematic --corner %s --at vdd=1.0 -D point=%s --out %s" \
            $corner $point [::finebias::limits::shown $out]]
        lappend outputs $out.txt
    }
    pool $commands $outputs $jobs
    return [llength $commands]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Figures of one planned point: the transient's and the engine's at its
# gate voltage, with the fit from the run's own probes.  The gate rail is
# read from the reduced RC netlist, because the variant's own holds VGATE,
# which the netlist reader takes for no element of an extraction.
proc ::iip3_vgs::check {row} {
    dict with row {}
    set folder [run_folder [path runs ${corner}_$point] $corner]
    set figures [measured $folder $corner]
    set lower [dict get $figures lower]
    lassign [circuit $corner $folder [file join $::iip3_vgs::root build rc mixer.spice] 1] table circuit
    set predicted [engine $table $circuit $vgs [pin $lower]]
    set measured_gain [expr {[::fft::db [dict get $lower if]] - [::fft::db [dict get $lower rf]]}]
    set measured_im3 [::fft::im3_db $lower]
    return [dict merge $row [dict create \
        gain_db     [dict get $figures gain_db] \
        iip3_dbm    [dict get $figures iip3_dbm] \
        im3_slope   [dict get $figures im3_slope] \
        engine_gain [dict get $predicted gain_db] \
        engine_iip3 [dict get $predicted iip3_dbm] \
        gain_error  [expr {[dict get $predicted gain_db] - $measured_gain}] \
        im3_error   [expr {[dict get $predicted im3_dbm] - 10.0 - $measured_im3}]]]
}

# Whether an error lies within a prediction row's bounds.
proc ::iip3_vgs::within {value bounds} {
    return [expr {(![dict exists $bounds min] || $value >= [dict get $bounds min])
        && (![dict exists $bounds max] || $value <= [dict get $bounds max])}]
}

proc ::iip3_vgs::engine_at {sweep vgs} {
    variable grid_step
    foreach point [dict get $sweep in] {
        if {abs([dict get $point vgs] - $vgs) < 1e-3 * $grid_step} {
            return $point
        }
    }
    error [format "the sweep has no point inside the operating region at %.4f V" $vgs]
}

# The value of greatest magnitude, either sign.
proc ::iip3_vgs::extreme {values} {
    if {![llength $values]} {
        error "no values to take the greatest of"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($best)} { set best $value }
    }
    return $best
}

proc ::iip3_vgs::with_role {items role} {
    foreach item $items {
        if {[dict get $item role] eq $role} { return $item }
    }
    return ""
}

proc ::iip3_vgs::report {} {
    set limits [::finebias::limits::default_path]
    set bounds [dict create gain [::finebias::limits::spec gain_prediction $limits] \
        im3 [::finebias::limits::spec im3_prediction $limits]]
    set slopes [slope_bounds $limits]
    set commit [exec git -C $::iip3_vgs::root describe --always --dirty]

    set sweeps [dict create]
    foreach corner [::finebias::limits::corners] {
        dict set sweeps $corner [read_sweep [path engine $corner.tsv]]
    }
    set checks {}
    foreach row [read_plan] {
        lappend checks [check $row]
    }

    # corner table
    set summary [list "| corner | mirror's VGS (V) | region (V) | engine IIP3 at mirror (dBm) | transient IIP3 at mirror (dBm) | IM3 null (V) | IIP3 at null, transient (dBm) | IM3 slope at null | mirror to null (mV) |" \
        "|--------|------------------|------------|-----------------------------|--------------------------------|--------------|-------------------------------|-------------------|---------------------|"]
    foreach corner [dict keys $sweeps] {
        set sweep [dict get $sweeps $corner]
        set mirror [dict get $sweep mirror]
        set inside [dict get $sweep in]
        set own [lmap item $checks {expr {[dict get $item corner] eq $corner ? $item : [continue]}}]
        set at_mirror [with_role $own mirror]
        set at_null [with_role $own null]
        if {$at_mirror eq ""} {
            error "$corner has no transient at the mirror's VGS"
        }
        set null_cells {none - - -}
        if {$at_null ne ""} {
            set null [dict get $at_null vgs]
            set null_cells [list [format %.4f $null] \
                [intercept_text [dict get $at_null iip3_dbm] [dict get $at_null im3_slope] $slopes] \
                [format %.2f [dict get $at_null im3_slope]] [format %+.1f [expr {1000.0 * ($null - $mirror)}]]]
        }
        lappend summary "| [join [concat [list $corner [format %.4f $mirror] \
            [format "%.3f to %.3f" [dict get [lindex $inside 0] vgs] [dict get [lindex $inside end] vgs]] \
            [format %.2f [dict get [engine_at $sweep $mirror] iip3_dbm]] \
            [format %.2f [dict get $at_mirror iip3_dbm]]] $null_cells] { | }] |"
    }

    # check points
    set rows [list "| corner | point | VGS (V) | gain, transient (dB) | gain error (dB) | IIP3, transient (dBm) | IIP3, engine (dBm) | IM3 slope | IM3 error (dB) | within the rows |" \
        "|--------|-------|---------|----------------------|-----------------|-----------------------|--------------------|-----------|----------------|-----------------|"]
    set misses {}
    foreach item $checks {
        set good [expr {[within [dict get $item gain_error] [dict get $bounds gain]] && [within [dict get $item im3_error] [dict get $bounds im3]]}]
        if {!$good} {
            lappend misses [format "%s %s %.4f V: gain error %+.2f dB, IM3 error %+.2f dB" [dict get $item corner] \
                [dict get $item role] [dict get $item vgs] [dict get $item gain_error] [dict get $item im3_error]]
        }
        lappend rows "| [join [list [dict get $item corner] [string map {_ " "} [dict get $item role]] [format %.4f [dict get $item vgs]] \
            [format %.2f [dict get $item gain_db]] [format %+.2f [dict get $item gain_error]] \
            [intercept_text [dict get $item iip3_dbm] [dict get $item im3_slope] $slopes] \
            [format %.2f [dict get $item engine_iip3]] [format %.2f [dict get $item im3_slope]] \
            [format %+.2f [dict get $item im3_error]] [expr {$good ? "yes" : "no"}]] { | }] |"
    }

    # worst errors a corner, away from the null and beside it
    set worst [list "| corner | gain error, away from the null (dB) | IM3 error, away from the null (dB) | gain error, 25 mV below and above the null (dB) | IM3 error, 25 mV below and above the null (dB) |" \
        "|--------|------|------|------|------|"]
    foreach corner [dict keys $sweeps] {
        set own [lmap item $checks {expr {[dict get $item corner] eq $corner ? $item : [continue]}}]
        set away [lmap item $own {expr {[dict get $item role] in {mirror spread} ? $item : [continue]}}]
        set cells [list $corner]
        foreach key {gain_error im3_error} {
            lappend cells [format %+.2f [extreme [lmap item $away {dict get $item $key}]]]
        }
        foreach key {gain_error im3_error} {
            set beside {}
            foreach role {below_null above_null} {
                set item [with_role $own $role]
                if {$item eq ""} {
                    lappend beside -
                } else {
                    lappend beside [format %+.2f [dict get $item $key]]
                }
            }
            lappend cells [join $beside ", "]
        }
        lappend worst "| [join $cells { | }] |"
    }

    set text [join [concat [list "# generated by studies/iip3_vgs.tcl report at $commit" ""] $summary [list ""] $worst [list ""] $rows] \n]
    set channel [open [path table.md] w]
    puts $channel $text
    close $channel
    set svg [plot $sweeps $checks $commit]
    set channel [open [path iip3_vgs.svg] w]
    puts -nonewline $channel $svg
    close $channel
    puts $text
    if {[llength $misses]} {
        puts "\nOutside the prediction rows' limits:\n[join $misses \n]"
    }
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

proc ::iip3_vgs::plot {sweeps checks commit} {
    if {[info commands ::finebias::datasheet::document] eq ""} {
        source [file join $::iip3_vgs::root finebias datasheet.tcl]
    }
    namespace upvar ::iip3_vgs iip3_ceiling ceiling
    set colours {#1f5fa8 #c0392b #2e8b57 #8e44ad #d35400 #16a085 #7f8c8d #b7950b #2c3e50 #e84393 #6d4c41}
    set all_vgs {}
    set gains {}
    set intercepts {}
    dict for {corner sweep} $sweeps {
        foreach point [dict get $sweep in] {
            lappend all_vgs [dict get $point vgs]
            lappend gains [dict get $point gain_db]
            lappend intercepts [expr {min([dict get $point iip3_dbm], $ceiling)}]
        }
    }
    foreach item $checks {
        lappend gains [dict get $item gain_db]
        lappend intercepts [expr {min([dict get $item iip3_dbm], $ceiling)}]
    }
    set x [::finebias::datasheet::ticks [::tcl::mathfunc::min {*}$all_vgs] [::tcl::mathfunc::max {*}$all_vgs]]
    set body {}
    set panels [list gain gain_db $gains "conversion gain (dB)" 60 iip3 iip3_dbm $intercepts "IIP3 (dBm)" 380]
    foreach {name key values title top} $panels {
        set y [::finebias::datasheet::ticks [::tcl::mathfunc::min {*}$values] [::tcl::mathfunc::max {*}$values]]
        set plot [::finebias::datasheet::area 85 $top 560 250 $x $y]
        lappend body {*}[::finebias::datasheet::axes $plot "gate voltage VGS (V)" $title]
        lappend body "<defs><clipPath id=\"$name\"><rect x=\"85\" y=\"$top\" width=\"560\" height=\"250\"/></clipPath></defs>"
        set index 0
        dict for {corner sweep} $sweeps {
            set colour [lindex $colours $index]
            set coordinates [lmap point [dict get $sweep in] {
                format "%s,%s" [::finebias::datasheet::px [::finebias::datasheet::x_of $plot [dict get $point vgs]]] \
                    [::finebias::datasheet::px [::finebias::datasheet::y_of $plot [dict get $point $key]]]
            }]
            lappend body "<polyline points=\"[join $coordinates { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\" clip-path=\"url(#$name)\"><title>$corner, engine</title></polyline>"
            set mirror [dict get $sweep mirror]
            set value [dict get [engine_at $sweep $mirror] $key]
            if {$value <= [lindex $y 1]} {
                lappend body [::finebias::datasheet::marker square [::finebias::datasheet::x_of $plot $mirror] \
                    [::finebias::datasheet::y_of $plot $value] $colour \
                    [format "%s: mirror's VGS %.4f V, engine %s %.2f" $corner $mirror $name $value]]
            }
            foreach item $checks {
                if {[dict get $item corner] ne $corner} { continue }
                set value [dict get $item $key]
                set shape [expr {[dict get $item role] eq "null" ? "diamond" : "circle"}]
                if {$value > [lindex $y 1]} { continue }
                lappend body [::finebias::datasheet::marker $shape [::finebias::datasheet::x_of $plot [dict get $item vgs]] \
                    [::finebias::datasheet::y_of $plot $value] $colour \
                    [format "%s, %s: transient at %.4f V, %s %.2f, IM3 slope %.2f" $corner [dict get $item role] \
                        [dict get $item vgs] $name $value [dict get $item im3_slope]] 3]
            }
            incr index
        }
    }
    set entries {}
    set index 0
    foreach corner [dict keys $sweeps] {
        lappend entries [list solid [lindex $colours $index] $corner]
        incr index
    }
    lappend entries [list square "#000000" "mirror's VGS, engine"] [list circle "#000000" "transient"] \
        [list diamond "#000000" "transient at the null"]
    lappend body {*}[::finebias::datasheet::legend 670 60 $entries]
    set svg [::finebias::datasheet::document 900 700 "Gain and IIP3 against gate voltage, eleven corners" $body \
        "make study-iip3-vgs at $commit: lines from the engine, marks from twotone transients of the variant (signoff sim studies/iip3_vgs.toml twotone); IIP3 above $ceiling dBm is cut off"]
    set split [string first \n $svg]
    return "[string range $svg 0 $split]<!-- generated by studies/iip3_vgs.tcl report -->\n[string range $svg $split+1 end]"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

source [file join $::iip3_vgs::root studies gate_source.tcl]

proc ::iip3_vgs::main {arguments} {
    set jobs 1
    if {[set at [lsearch -exact $arguments --jobs]] >= 0} {
        set jobs [lindex $arguments $at+1]
        set arguments [lreplace $arguments $at $at+1]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "--jobs '$jobs' is not a whole number of 1 or more"
        }
    }
    lassign $arguments step corner
    switch -- $step {
        sweep {
            if {$corner eq ""} {
                sweeps $jobs
            } else {
                puts "sweep $corner: wrote [::finebias::limits::shown [sweep $corner]]"
            }
        }
        plan       { puts "plan: [plan] variants in [::finebias::limits::shown [path]]" }
        transients { puts "transients: [transients $jobs] runs in [::finebias::limits::shown [path runs]]" }
        report     { report }
        default    { error "usage: iip3_vgs.tcl sweep \[CORNER\] | plan | transients | report \[--jobs N\]" }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {::iip3_vgs::main $argv} message]} {
        puts -nonewline stderr "iip3_vgs: $message\n"
        exit 1
    }
}
