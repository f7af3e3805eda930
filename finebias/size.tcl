# ============================================================================
# size.tcl    grid search of the block's sizes over every corner
# ============================================================================

namespace eval ::finebias::size {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Guard beyond each limit, in the row's unit or in percent of the limit
    variable guards {
        gain            {2.0  dB}
        iip3            {1.5  dB}
        current         {5.0  %}
        bias_current    {5.0  %}
        mirror          {20.0 %}
        offset          {20.0 %}
        iref_compliance {0.05 V}
    }
    variable locked_rows  {gain iip3 current bias_current mirror offset}
    variable null_db      6.0                  ;# least distance of IM3 from a cancellation null
    variable mirror_sweep {0.30 0.95 0.005}    ;# IOUT of the mirror runs, V
    variable rounding     1e-9
    variable model_library sky130A/libs.tech/combined/sky130.lib.spice

    # Isolated p-well of one half of a pair device, from the cross-quad's
    # drawing: the hole inside the n-well ring spans the half's fingers and
    # its two dummies at a pitch of L plus the contacted strip, and the
    # finger width plus the ring margins.
    variable well_pitch_extra 0.45   ;# um, finger pitch beyond the gate length
    variable well_x_extra     1.87   ;# um, hole width beyond the fingers
    variable well_y_extra     3.74   ;# um, hole height beyond the finger width

    variable fixed_keys {replica_fingers load_width gate_res_width gate_res_length
        well_res_width well_res_length cin_width cin_length}
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Limits of the rows that the sizer judges, each as {min max guard} with
# the guard in the row's own unit.  Missing bounds are empty.
proc ::finebias::size::rows {limits_path config_path} {
    variable guards
    variable locked_rows
    set found [dict create]
    foreach name [concat $locked_rows iref_compliance] {
        set path [expr {$name eq "iref_compliance" ? $config_path : $limits_path}]
        set bounds [::finebias::limits::spec $name $path]
        set low [expr {[dict exists $bounds min] ? [dict get $bounds min] : ""}]
        set high [expr {[dict exists $bounds max] ? [dict get $bounds max] : ""}]
        lassign [dict get $guards $name] amount unit
        if {$unit eq "%"} {
            set size 0.0
            foreach bound [list $low $high] {
                if {$bound ne ""} { set size [expr {max($size, abs($bound))}] }
            }
            set amount [expr {$amount / 100.0 * $size}]
        }
        dict set found $name [list $low $high $amount]
    }
    return $found
}

# The sizer's grid from the ranges: pair configurations and mirror
# candidates.  An empty list, an odd pair finger count, a ratio that no
# mirror candidate draws, or a CFB that the engine cannot model fails.
proc ::finebias::size::grid {ranges} {
    foreach key {pair_finger_counts pair_lengths bias_ratios mirror_ref_counts mirror_lengths load_lengths cfb_sides} {
        if {![dict exists $ranges $key] || [llength [dict get $ranges $key]] == 0} {
            error "design/ranges.tcl: $key is an empty range"
        }
    }
    foreach count [dict get $ranges pair_finger_counts] {
        if {![string is integer -strict $count] || $count < 2 || $count % 2} {
            error "design/ranges.tcl: pair_finger_counts holds $count; each pair device is two equal halves, so every count must be even"
        }
    }
    foreach side [dict get $ranges cfb_sides] {
        if {$side != 0} {
            error "design/ranges.tcl: cfb_sides holds $side; the engine models no CFB and the cross-quad has no place for it, so only 0 can be sized"
        }
    }

    set mirrors {}
    foreach ratio [dict get $ranges bias_ratios] {
        set drawn 0
        foreach reference [dict get $ranges mirror_ref_counts] {
            set output [expr {$ratio * $reference}]
            if {abs($output - round($output)) > 1e-9} { continue }
            set output [expr {int(round($output))}]
            if {[catch {::finebias::design::mirror_order $reference $output}]} { continue }
            foreach length [dict get $ranges mirror_lengths] {
                lappend mirrors [dict create bias_ratio $ratio mirror_ref_fingers $reference \
                    mirror_out_fingers $output mirror_length $length]
                set drawn 1
            }
        }
        if {!$drawn} {
            error "design/ranges.tcl: bias ratio $ratio has no mirror among mirror_ref_counts {[dict get $ranges mirror_ref_counts]} with a symmetric interdigitated order"
        }
    }

    set pairs {}
    foreach fingers [dict get $ranges pair_finger_counts] {
        foreach length [dict get $ranges pair_lengths] {
            foreach ratio [dict get $ranges bias_ratios] {
                foreach load [dict get $ranges load_lengths] {
                    foreach side [dict get $ranges cfb_sides] {
                        lappend pairs [dict create pair_fingers $fingers pair_length $length \
                            bias_ratio $ratio load_length $load cfb_side $side]
                    }
                }
            }
        }
    }
    return [list $pairs $mirrors]
}

proc ::finebias::size::pair_key {pair} {
    return [join [lmap key {pair_fingers pair_length bias_ratio load_length cfb_side} {dict get $pair $key}] /]
}

proc ::finebias::size::mirror_key {mirror} {
    return [join [lmap key {mirror_ref_fingers mirror_out_fingers mirror_length} {dict get $mirror $key}] /]
}

# Every size of design/mixer.tcl for a pair configuration and a mirror.
proc ::finebias::size::sizes {ranges pair mirror} {
    variable fixed_keys
    set sizes [dict create pair_fingers [dict get $pair pair_fingers] \
        pair_length [dict get $pair pair_length]]
    dict set sizes replica_fingers [dict get $ranges replica_fingers]
    foreach key {mirror_length mirror_ref_fingers mirror_out_fingers bias_ratio} {
        dict set sizes $key [dict get $mirror $key]
    }
    dict set sizes load_width [dict get $ranges load_width]
    dict set sizes load_length [dict get $pair load_length]
    foreach key [lrange $fixed_keys 2 end] {
        dict set sizes $key [dict get $ranges $key]
    }
    dict set sizes cfb_width [dict get $pair cfb_side]
    dict set sizes cfb_length [dict get $pair cfb_side]
    return $sizes
}

# A mirror that draws a pair configuration's ratio, for the engine, which
# needs only the ratio.
proc ::finebias::size::any_mirror {mirrors ratio} {
    foreach mirror $mirrors {
        if {abs([dict get $mirror bias_ratio] - $ratio) < 1e-12} {
            return $mirror
        }
    }
    error "no mirror draws the ratio $ratio"
}

# Area and perimeter of the two isolated p-wells of one LO net.
proc ::finebias::size::wells {ranges pair} {
    variable well_pitch_extra
    variable well_x_extra
    variable well_y_extra
    set fingers [expr {[dict get $pair pair_fingers] / 2 + 2}]
    set width [expr {$fingers * ([dict get $pair pair_length] + $well_pitch_extra) + $well_x_extra}]
    set height [expr {[dict get $ranges finger_width] + $well_y_extra}]
    return [dict create area [expr {2.0 * $width * $height}] perimeter [expr {4.0 * ($width + $height)}]]
}

# Corners of the limits, with the coldest typical corner for the mismatch
# estimates, where weak-inversion mismatch is largest.
proc ::finebias::size::corners {limits_path} {
    set names [::finebias::limits::corners $limits_path]
    if {![llength $names]} {
        error "[::finebias::limits::shown $limits_path] has no corners"
    }
    set conditions [dict create]
    set coldest ""
    foreach name $names {
        set corner [::finebias::limits::corner $name $limits_path]
        dict set conditions $name $corner
        if {[dict get $corner process] ne "tt"} { continue }
        if {$coldest eq "" || [dict get $corner temp] < [dict get $conditions $coldest temp]} {
            set coldest $name
        }
    }
    if {$coldest eq ""} {
        error "[::finebias::limits::shown $limits_path] has no typical corner for the mismatch estimates"
    }
    return [list $names $conditions $coldest]
}

# ----------------------------------------------------------------------------
# Mirror candidates in ngspice
# ----------------------------------------------------------------------------

# One DC deck a corner: every candidate mirror as the emitter writes it, fed
# IREF and holding IOUT on one swept source through its own ammeter.
proc ::finebias::size::mirror_deck {corner conditions ranges mirrors} {
    variable mirror_sweep
    variable model_library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it names the folder that holds sky130A"
    }
    set library [file join $::env(PDK_ROOT) $model_library]
    if {![file readable $library]} {
        error "no kit library $library"
    }
    set iref [dict get $conditions params iref]
    set lines [list "* generated by bin/finebias size: mirror candidates at corner $corner" \
        ".lib $library [dict get $conditions process]" ".temp [dict get $conditions temp]" \
        ".option reltol=1e-6 abstol=1e-15" \
        "vdd vdd 0 [dict get $conditions vdd]" "vout out 0 0.6"]
    set index 0
    foreach mirror $mirrors {
        incr index
        set text [::finebias::emit::bias_text $mirror $ranges]
        regsub -all {\mmixer_bias\M} $text mirror_$index text
        lappend lines $text "xm$index vdd 0 iref$index iout$index mirror_$index" \
            "vm$index iout$index out 0" "iref$index iref$index 0 $iref"
    }
    lappend lines ".control" "set numdgt=12" "set wr_singlescale" "op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let gm_per_amp_$i = @m.xm$i.xmr.msky130_fd_pr__pfet_01v8_lvt\[gm\] / $iref" \
            "let v_iref_$i = v(iref$i)" "print gm_per_amp_$i v_iref_$i"
    }
    lassign $mirror_sweep first last step
    lappend lines "dc vout $first [expr {$last + $step / 2}] $step"
    set currents [lmap i [lseq 1 $index] {string cat "i(vm$i)"}]
    lappend lines "wrdata mirror.dat $currents" "echo finebias: mirror sweep complete" ".endc" ".end" ""
    return [join $lines \n]
}

proc ::finebias::size::lseq {first last} {
    set found {}
    for {set i $first} {$i <= $last} {incr i} { lappend found $i }
    return $found
}

# Run the deck of one corner in its own folder with one thread and read
# each candidate's IREF pin voltage, gm/I of the reference device and
# output current along the sweep.
proc ::finebias::size::mirror_run {corner conditions ranges mirrors folder} {
    set text [::finebias::extract::batch $folder [mirror_deck $corner $conditions $ranges $mirrors] \
        {mirror.dat} $corner "finebias: mirror sweep complete" "the mirror sweep"]
    return [read_mirrors $corner $text [file join $folder mirror.dat] $mirrors]
}

proc ::finebias::size::read_mirrors {corner log path mirrors} {
    variable mirror_sweep
    variable rounding
    lassign $mirror_sweep first last step
    set points [expr {int(round(($last - $first) / $step)) + 1}]
    if {![file exists $path]} {
        error "the mirror run at corner $corner wrote no [file tail $path]"
    }
    set lines [split [string trim [::finebias::extract::read_file $path]] \n]
    if {[llength $lines] != $points} {
        error "[file tail $path] at corner $corner has [llength $lines] rows, not $points"
    }
    set count [llength $mirrors]
    set currents [lrepeat $count {}]
    set number 0
    foreach line $lines {
        set values [::finebias::extract::fields $path [expr {$number + 1}] $line [expr {$count + 1}]]
        if {abs([lindex $values 0] - ($first + $number * $step)) > 1e-6} {
            error "[file tail $path] at corner $corner: row [expr {$number + 1}] is at [lindex $values 0] V, off the sweep"
        }
        for {set i 0} {$i < $count} {incr i} {
            lset currents $i [concat [lindex $currents $i] [list [lindex $values [expr {$i + 1}]]]]
        }
        incr number
    }

    set found [dict create]
    set index 0
    foreach mirror $mirrors {
        incr index
        set figures [dict create iout [lindex $currents $index-1]]
        foreach name [list gm_per_amp_$index v_iref_$index] key {gm_per_amp v_iref} {
            set matches [regexp -all -inline -line "^$name = (\\S+)\\s*$" $log]
            if {[llength $matches] != 2 || ![string is double -strict [lindex $matches 1]]} {
                error "the mirror run at corner $corner printed no single number $name"
            }
            dict set figures $key [lindex $matches 1]
        }
        if {!([dict get $figures gm_per_amp] > 0)} {
            error "the mirror run at corner $corner gave candidate $index a gm/I of [dict get $figures gm_per_amp]"
        }
        dict set found [mirror_key $mirror] $figures
    }
    return $found
}

# Mirror output current at an IOUT voltage, linear between sweep points.
proc ::finebias::size::mirror_current {figures volts} {
    variable mirror_sweep
    lassign $mirror_sweep first last step
    set position [expr {($volts - $first) / $step}]
    set currents [dict get $figures iout]
    if {$position < 0 || $position > [llength $currents] - 1} {
        error [format "the replica's %.3f V lies outside the mirror sweep %s to %s V" $volts $first $last]
    }
    set low [expr {min(int(floor($position)), [llength $currents] - 2)}]
    set part [expr {$position - $low}]
    return [expr {(1 - $part) * [lindex $currents $low] + $part * [lindex $currents $low+1]}]
}

# ----------------------------------------------------------------------------
# Pair configurations in the engine
# ----------------------------------------------------------------------------

# Figures of one pair configuration at one corner.  The current without the
# LO never exceeds the mean current with it, so a configuration whose static
# current already breaks the guarded current limit is dropped before the
# engine runs.  A bias that the table cannot place or an engine that does
# not settle fails the configuration at that corner.
proc ::finebias::size::pair_corner {context pair corner} {
    set ranges [dict get $context ranges]
    set conditions [dict get $context conditions $corner]
    set mirror [any_mirror [dict get $context mirrors] [dict get $pair bias_ratio]]
    set sizes [sizes $ranges $pair $mirror]
    set table [table $context [dict get $pair pair_length] $corner]
    set iref [dict get $conditions params iref]
    set circuit [::finebias::volterra::circuit $sizes $ranges $table $conditions [wells $ranges $pair]]

    if {[catch {::finebias::volterra::bias $table $circuit} biased]} {
        return [dict create status failed row bias message $biased]
    }
    set vgs [dict get $biased vgs]
    set static [dict get [::finebias::volterra::device_at $table $biased $vgs 0.0 [dict get $biased vds_static]] id]
    set static_ma [expr {1000.0 * (2.0 * $static + [dict get $circuit bias_amps] + $iref)}]
    lassign [dict get $context rows current] low high guard
    if {$static_ma > $high - $guard} {
        return [dict create status dropped vgs $vgs static_ma $static_ma]
    }

    if {[catch {::finebias::volterra::pumped $table $circuit} pumped]} {
        return [dict create status failed row engine message $pumped]
    }
    set means [dict get $pumped cycle_means]
    if {[dict get $means id] < $static * (1 - 1e-6)} {
        error [format "pair %s at %s: the mean current with the LO (%.6g A) is below the static current (%.6g A), so the sizer cannot drop points by their static current" \
            [pair_key $pair] $corner [dict get $means id] $static]
    }
    lassign [im3 $pumped] coefficient depth
    set result [dict create status done vgs $vgs vds [dict get $pumped vds] \
        vds_static [dict get $pumped vds_static] gain [dict get $pumped gain_db] \
        iip3 [dict get $pumped iip3_dbm] im3_dbm [dict get $pumped im3_dbm] \
        pair_ma [expr {2000.0 * [dict get $means id]}] static_ma $static_ma \
        im3_coefficient $coefficient im3_depth $depth]
    if {$corner eq [dict get $context coldest]} {
        set offset [::finebias::mismatch::offset $sizes $ranges [dict get $circuit rl] $means]
        dict set result offset_sigma_mv [dict get $offset offset_mv]
    }
    return $result
}

# The IM3 mixing coefficient as the in-phase part of the low IM3 product
# against the IF tone, per volt squared of the RF pin, and the product's
# level against the larger of its two parts (third-order coefficients, or
# second-order coefficients acting twice) in dB.  A null is where the parts
# cancel, so the level there falls without limit.
proc ::finebias::size::im3 {pumped} {
    set pin [dict get $pumped pin_phasor]
    set tone [dict get $pumped if_phasor]
    set product [dict get $pumped im3_phasor]
    set pin_size [::finebias::complex::abs $pin]
    set tone_size [::finebias::complex::abs $tone]
    lassign [::finebias::complex::mul $product [::finebias::complex::conj $tone]] in_phase
    set coefficient [expr {$in_phase / ($tone_size * $tone_size * $pin_size * $pin_size)}]
    set largest 0.0
    foreach part [dict get $pumped im3_parts] {
        set largest [expr {max($largest, [::finebias::complex::abs $part])}]
    }
    set whole [::finebias::complex::abs $product]
    if {!($whole > 0) || !($largest > 0)} {
        return [list $coefficient -Inf]
    }
    return [list $coefficient [expr {20.0 * log10($whole / $largest)}]]
}

# A coefficient table, read once per worker.
proc ::finebias::size::table {context length corner} {
    variable tables
    set path [::finebias::table::path [dict get $context root] $length $corner]
    if {![info exists tables($path)]} {
        set tables($path) [::finebias::table::read $path]
    }
    return $tables($path)
}

# Every corner of one pair configuration.
proc ::finebias::size::pair_figures {context pair} {
    set found [dict create]
    foreach corner [dict get $context corner_names] {
        dict set found $corner [pair_corner $context $pair $corner]
    }
    return $found
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

# Normalised margin of a figure: its distance inside the nearer limit in
# units of the guard, less one, so that 0 sits on the guard.
proc ::finebias::size::margin {row value} {
    lassign $row low high guard
    set distance Inf
    if {$low ne ""} { set distance [expr {min($distance, $value - $low)}] }
    if {$high ne ""} { set distance [expr {min($distance, $high - $value)}] }
    return [expr {$distance / $guard - 1.0}]
}

# Figures, margins and failures of one point: a pair configuration's
# figures with one mirror's.  Returns a dict with figures (corner -> row ->
# value), margins (row,corner -> margin), failures (list of {row corner}),
# least, current and feasible.
proc ::finebias::size::judge {context pair pair_figures mirror} {
    variable null_db
    set rows [dict get $context rows]
    set ratio [dict get $mirror bias_ratio]
    set figures [dict create]
    set margins [dict create]
    set failures {}
    set signs {}
    set current 0.0
    foreach corner [dict get $context corner_names] {
        set conditions [dict get $context conditions $corner]
        set iref [dict get $conditions params iref]
        set pair_corner [dict get $pair_figures $corner]
        set status [dict get $pair_corner status]
        set measured [dict create]
        set mirror_figures [dict get $context mirror_figures $corner [mirror_key $mirror]]
        dict set measured iref_compliance [dict get $mirror_figures v_iref]
        if {$status eq "failed"} {
            lappend failures [list [dict get $pair_corner row] $corner]
        } else {
            set vgs [dict get $pair_corner vgs]
            if {[catch {mirror_current $mirror_figures $vgs} iout]} {
                lappend failures [list bias $corner]
            } else {
                dict set measured bias_current [expr {100.0 * ($iout / ($ratio * $iref) - 1.0)}]
                if {$status eq "dropped"} {
                    dict set measured current_static [dict get $pair_corner static_ma]
                    lappend failures [list current $corner]
                } else {
                    dict set measured current [expr {[dict get $pair_corner pair_ma] + 1000.0 * ($iout + $iref)}]
                    set current [expr {max($current, [dict get $measured current])}]
                    foreach name {gain iip3 vgs vds im3_dbm im3_coefficient im3_depth} {
                        dict set measured $name [dict get $pair_corner $name]
                    }
                    lappend signs [expr {[dict get $pair_corner im3_coefficient] >= 0 ? 1 : -1}]
                    if {[dict get $pair_corner im3_depth] < -$null_db} {
                        lappend failures [list im3_null $corner]
                    }
                }
            }
        }
        if {$corner eq [dict get $context coldest] && $status eq "done"} {
            set sizes [sizes [dict get $context ranges] $pair $mirror]
            set estimate [::finebias::mismatch::mirror $sizes [dict get $context ranges] [dict get $mirror_figures gm_per_amp]]
            dict set measured mirror [dict get $estimate mirror_pct]
            dict set measured offset [expr {3.0 * [dict get $pair_corner offset_sigma_mv]}]
        }
        dict for {name value} $measured {
            if {![dict exists $rows $name]} { continue }
            set slack [margin [dict get $rows $name] $value]
            dict set margins $name,$corner $slack
            if {$slack < 0} {
                lappend failures [list $name $corner]
            }
        }
        dict set figures $corner $measured
    }
    if {[llength [lsort -unique $signs]] > 1} {
        foreach corner [dict get $context corner_names] {
            set measured [dict get $figures $corner]
            if {[dict exists $measured im3_coefficient] && [dict get $measured im3_coefficient] < 0} {
                lappend failures [list im3_sign $corner]
            }
        }
    }
    set least Inf
    dict for {key slack} $margins {
        set least [expr {min($least, $slack)}]
    }
    return [dict create figures $figures margins $margins failures [lsort -unique $failures] \
        least $least current $current feasible [expr {[llength $failures] == 0}]]
}

# The best point: the largest least margin, then the least worst-corner
# current, then the grid's own order, so that the choice does not depend
# on the order in which corners or points were evaluated.
proc ::finebias::size::better {first second} {
    variable rounding
    set a [dict get $first least]
    set b [dict get $second least]
    if {abs($a - $b) > $rounding} {
        return [expr {$a > $b}]
    }
    set a [dict get $first current]
    set b [dict get $second current]
    if {abs($a - $b) > $rounding} {
        return [expr {$a < $b}]
    }
    return [expr {[string compare [dict get $first key] [dict get $second key]] < 0}]
}

# Choice among every point, with the runner-up taken as the best feasible
# point of another pair configuration.  No feasible point fails with the
# row and corner that failed most often.
proc ::finebias::size::choose {context pair_results} {
    set best {}
    set feasible 0
    set points 0
    set tally [dict create]
    set judged {}
    set runs 0
    foreach pair [dict get $context pairs] {
        set key [pair_key $pair]
        set figures [dict get $pair_results $key]
        dict for {corner result} $figures {
            if {[dict get $result status] eq "done"} { incr runs }
        }
        foreach mirror [dict get $context mirrors] {
            if {abs([dict get $mirror bias_ratio] - [dict get $pair bias_ratio]) > 1e-12} { continue }
            incr points
            set verdict [judge $context $pair $figures $mirror]
            dict set verdict key "$key [mirror_key $mirror]"
            dict set verdict pair $pair
            dict set verdict mirror $mirror
            foreach failure [dict get $verdict failures] {
                dict incr tally $failure
            }
            if {![dict get $verdict feasible]} { continue }
            incr feasible
            lappend judged $verdict
        }
    }
    if {!$feasible} {
        set worst ""
        set most 0
        foreach failure [lsort [dict keys $tally]] {
            if {[dict get $tally $failure] > $most} {
                set most [dict get $tally $failure]
                set worst $failure
            }
        }
        lassign $worst row corner
        error "no feasible point among $points: row $row failed most often, at corner $corner ($most of $points points)"
    }
    set ranked [lsort -command [list ::finebias::size::ranking] $judged]
    set chosen [lindex $ranked 0]
    set runner {}
    foreach verdict [lrange $ranked 1 end] {
        if {[pair_key [dict get $verdict pair]] ne [pair_key [dict get $chosen pair]]} {
            set runner $verdict
            break
        }
    }
    return [dict create chosen $chosen runner $runner points $points feasible $feasible tally $tally \
        engine_runs $runs]
}

proc ::finebias::size::ranking {first second} {
    if {[better $first $second]} { return -1 }
    if {[better $second $first]} { return 1 }
    return 0
}

# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------

# Pair configurations are shared out in turn among worker processes, each
# with one ngspice-free engine and its own table cache, and each writes its
# results to a file of its own.  With one job the work stays in process.
proc ::finebias::size::evaluate {context jobs folder} {
    set pairs [dict get $context pairs]
    if {$jobs <= 1} {
        set results [dict create]
        set done 0
        foreach pair $pairs {
            dict set results [pair_key $pair] [pair_figures $context $pair]
            progress $context $pair [incr done]
        }
        return $results
    }

    file mkdir $folder
    set context_path [file join $folder context.tcl]
    ::finebias::extract::write_file $context_path [list set context $context]\n
    set channels {}
    for {set worker 0} {$worker < $jobs} {incr worker} {
        set output [file join $folder worker$worker.tcl]
        file delete -force $output
        set command [list [info nameofexecutable] [file join [dict get $context root] bin finebias] \
            size-worker $context_path $worker $jobs $output]
        lappend channels [open |[concat $command [list 2>@1]] r] $output
    }
    # progress lines pass through as the workers print them
    variable open_workers [expr {[llength $channels] / 2}]
    variable worker_failures {}
    foreach {channel output} $channels {
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::finebias::size::relay $channel]
    }
    while {$open_workers > 0} {
        vwait ::finebias::size::open_workers
    }
    set failures $worker_failures
    set results [dict create]
    if {[llength $failures]} {
        error "a sizer worker failed: [lindex $failures 0]"
    }
    foreach {channel output} $channels {
        if {![file readable $output]} {
            error "a sizer worker wrote no $output"
        }
        set found [dict create]
        set text [::finebias::extract::read_file $output]
        foreach line [split [string trim $text] \n] {
            if {[llength $line] != 2} {
                error "$output holds a line that is not a key and its figures"
            }
            dict set found {*}$line
        }
        set results [dict merge $results $found]
    }
    foreach pair $pairs {
        if {![dict exists $results [pair_key $pair]]} {
            error "no worker evaluated pair [pair_key $pair]"
        }
    }
    return $results
}

proc ::finebias::size::relay {channel} {
    variable open_workers
    variable worker_failures
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend worker_failures [lindex [split $message \n] 0]
        }
        incr open_workers -1
    }
}

# One worker's share: every jobs-th pair configuration from its index.
proc ::finebias::size::worker {context_path index jobs output} {
    set channel [open $context_path r]
    set text [read $channel]
    close $channel
    eval $text
    set lines {}
    set count 0
    set done 0
    foreach pair [dict get $context pairs] {
        if {$count % $jobs == $index} {
            lappend lines [list [pair_key $pair] [pair_figures $context $pair]]
            progress $context $pair [expr {$count + 1}]
        }
        incr count
    }
    ::finebias::extract::write_file $output.tmp [join $lines \n]\n
    file rename -force $output.tmp $output
}

# A line when a configuration closes the last pair length of a finger
# count, so every length reports once.
proc ::finebias::size::progress {context pair number} {
    set lengths [dict get $context ranges pair_lengths]
    set ratios [dict get $context ranges bias_ratios]
    set loads [dict get $context ranges load_lengths]
    set sides [dict get $context ranges cfb_sides]
    set per_length [expr {[llength $ratios] * [llength $loads] * [llength $sides]}]
    if {$number % $per_length == 0} {
        puts [format "size: %d fingers at L = %s um, %d configurations at %d corners (%d of %d)" \
            [dict get $pair pair_fingers] [dict get $pair pair_length] $per_length \
            [llength [dict get $context corner_names]] $number [llength [dict get $context pairs]]]
        flush stdout
    }
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Options of a run, with the project's files as defaults.
proc ::finebias::size::defaults {} {
    variable root
    return [dict create \
        ranges [file join $root design ranges.tcl] \
        limits [file join $root signoff mixer.limits.toml] \
        config [file join $root signoff mixer.toml] \
        design [file join $root design mixer.tcl] \
        doc    [file join $root doc sizing.md] \
        work   [file join $root build size] \
        tables $root \
        jobs   1 \
        transient 1 \
        command "bin/finebias size"]
}

# Everything the workers share, after every input has been read once.
proc ::finebias::size::context {options} {
    set ranges [::finebias::design::ranges [dict get $options ranges]]
    lassign [grid $ranges] pairs mirrors
    set rows [rows [dict get $options limits] [dict get $options config]]
    lassign [corners [dict get $options limits]] names conditions coldest
    set context [dict create root [dict get $options tables] ranges $ranges rows $rows \
        corner_names $names conditions $conditions coldest $coldest pairs $pairs mirrors $mirrors]

    # every table is read before any work, so a missing or garbled one stops the run
    foreach length [dict get $ranges pair_lengths] {
        foreach corner $names {
            table $context $length $corner
        }
        puts [format "size: tables of L = %s um read at %d corners" $length [llength $names]]
    }
    return $context
}

proc ::finebias::size::mirrors {context folder} {
    set found [dict create]
    foreach corner [dict get $context corner_names] {
        set start [clock milliseconds]
        dict set found $corner [mirror_run $corner [dict get $context conditions $corner] \
            [dict get $context ranges] [dict get $context mirrors] [file join $folder mirrors $corner]]
        puts [format "size: %d mirror candidates at %s in %.1f s" [llength [dict get $context mirrors]] \
            $corner [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    return $found
}

# Size the block.  Nothing is written unless a feasible point is found and
# every report figure is made; then design/mixer.tcl and doc/sizing.md are
# written under temporary names and renamed.
proc ::finebias::size::run {options} {
    set options [dict merge [defaults] $options]
    set start [clock milliseconds]
    set work [dict get $options work]
    set context [context $options]
    dict set context mirror_figures [mirrors $context $work]
    set results [evaluate $context [dict get $options jobs] [file join $work workers]]
    set choice [choose $context $results]
    set chosen [dict get $choice chosen]
    set sizes [sizes [dict get $context ranges] [dict get $chosen pair] [dict get $chosen mirror]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "size: %d of %d points feasible in %.0f s; chose %s with a least margin of %.3f" \
        [dict get $choice feasible] [dict get $choice points] $seconds [dict get $chosen key] [dict get $chosen least]]

    set design_text [design_text $sizes [dict get $options command]]
    set timing {}
    if {[dict get $options transient]} {
        set timing [timing $context $options $sizes $design_text]
    }
    set doc_text [doc_text $context $options $choice $sizes $seconds $timing]
    set written {}
    foreach {path text} [list [dict get $options design] $design_text [dict get $options doc] $doc_text] {
        file mkdir [file dirname $path]
        set temporary $path.[pid].tmp
        ::finebias::extract::write_file $temporary $text
        lappend written $temporary $path
    }
    foreach {temporary path} $written {
        file rename -force $temporary $path
        puts "size: wrote $path"
    }
    return $choice
}

# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

proc ::finebias::size::design_text {sizes command} {
    set rule [string repeat = 76]
    set lines [list "# generated by finebias size: $command" "# $rule" \
        "# mixer.tcl    sizes of the mixer and its bias" "# $rule" ""]
    set groups {
        "mixer pair M1, M2 and the replica MB, nfet_01v8 fingers of finger_width"
            {pair_fingers pair_length replica_fingers}
        "bias mirror, pfet_01v8_lvt fingers of mirror_finger_width, and its intended ratio"
            {mirror_length mirror_ref_fingers mirror_out_fingers bias_ratio}
        "res_high_po resistors, width and body length in um"
            {load_width load_length gate_res_width gate_res_length well_res_width well_res_length}
        "MIM input capacitor CIN, um"
            {cin_width cin_length}
        "optional feedback MIM CFB from gate to drain; 0 leaves it out"
            {cfb_width cfb_length}
    }
    foreach {title keys} $groups {
        lappend lines "# $title"
        foreach key $keys {
            lappend lines [format "set %-20s %s" $key [dict get $sizes $key]]
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# ----------------------------------------------------------------------------
# Timing of the engine against a transient
# ----------------------------------------------------------------------------

# One pumped prediction and one two-tone transient of the chosen point at
# the typical corner.  The transient is the sign-off's own bench on the
# schematic netlists, run by signoff sim in a scratch copy of the project
# that holds the chosen design, so the project's own netlists stay as they
# are until the sizer has written its files.
proc ::finebias::size::timing {context options sizes design_text} {
    variable root
    set corner [expr {"tt" in [dict get $context corner_names] ? "tt" : [lindex [dict get $context corner_names] 0]}]
    set ranges [dict get $context ranges]
    set pair [dict create pair_fingers [dict get $sizes pair_fingers] pair_length [dict get $sizes pair_length]]
    set table [table $context [dict get $sizes pair_length] $corner]
    set circuit [::finebias::volterra::circuit $sizes $ranges $table \
        [dict get $context conditions $corner] [wells $ranges $pair]]
    set start [clock microseconds]
    set predicted [::finebias::volterra::pumped $table $circuit]
    set engine [expr {([clock microseconds] - $start) / 1e6}]

    set folder [file normalize [file join [dict get $options work] transient]]
    file delete -force $folder
    foreach part {signoff benches finebias bin} {
        file mkdir [file join $folder $part]
        foreach path [glob -nocomplain -directory [file join $root $part] *] {
            if {[file isfile $path]} { file copy $path [file join $folder $part] }
        }
    }
    file delete -force [file join $folder signoff pending]
    file mkdir [file join $folder design] [file join $folder build layout]
    file copy [dict get $options ranges] [file join $folder design ranges.tcl]
    ::finebias::extract::write_file [file join $folder design mixer.tcl] $design_text
    ::finebias::emit::run [file join $folder design mixer.tcl] [file join $folder cells] \
        [file join $folder build emit params.spice]
    set well [wells $ranges $pair]
    set area [format %.4f [expr {[dict get $well area]}]]
    set perimeter [format %.3f [expr {[dict get $well perimeter]}]]
    ::finebias::extract::write_file [file join $folder build layout wells.spice] [join [list \
        "* generated by bin/finebias size from the sizer's estimate of the isolated p-wells" \
        ".param lop_well_area=$area lop_well_perim=$perimeter lon_well_area=$area lon_well_perim=$perimeter" ""] \n]
    file link -symbolic [file join $folder build coeffs] [file normalize [file join [dict get $options tables] build coeffs]]

    set here [pwd]
    cd $folder
    set start [clock microseconds]
    try {
        set status [catch {exec signoff sim signoff/mixer.toml twotone --schematic --corner $corner \
            --at vdd=[dict get $context conditions $corner vdd] --out build/twotone 2>@1} output]
    } finally {
        cd $here
    }
    set transient [expr {([clock microseconds] - $start) / 1e6}]
    set measured [dict create]
    foreach name {gain_db iip3_dbm gain_error_db im3_error_db} {
        if {[regexp "\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" $output -> value]} {
            dict set measured $name $value
        }
    }
    if {![dict exists $measured gain_db]} {
        error "the timed transient at $corner printed no gain_db, see [file join $folder build twotone]: [lindex [split $output \n] end]"
    }
    puts [format "size: one pumped prediction at %s in %.2f s, one transient in %.1f s" $corner $engine $transient]
    return [dict create corner $corner engine $engine transient $transient measured $measured \
        predicted $predicted]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Sections of the report that sign-off runs fill, carried over when the
# sizer writes the report again.
set ::finebias::size::kept_heading "## 7. Sign-off against the hand-sized block"

proc ::finebias::size::doc_text {context options choice sizes seconds timing} {
    variable kept_heading
    variable guards
    variable null_db
    set chosen [dict get $choice chosen]
    set runner [dict get $choice runner]
    set ranges [dict get $context ranges]
    set rows [dict get $context rows]
    set names [dict get $context corner_names]
    set lines [list "Generated by \`finebias size\` with \`[dict get $options command]\`; the sign-off comparison of section 7 is carried over." ""]
    lappend lines "# finebias sizing report" ""

    # binding row of the chosen point
    set binding ""
    set least Inf
    dict for {key slack} [dict get $chosen margins] {
        if {$slack < $least} { set least $slack; set binding $key }
    }
    lassign [split $binding ,] binding_row binding_corner
    lappend lines "## 1. Chosen point" "" \
        [format "The sizer chose %d pair fingers at L = %s um, a mirror of %d reference and %d output fingers at L = %s um (bias ratio %s), and %s um of load length at %s um of width. Its least normalised margin is %.3f, set by row %s at %s, and it was the best of %d feasible points among %d." \
            [dict get $sizes pair_fingers] [dict get $sizes pair_length] [dict get $sizes mirror_ref_fingers] \
            [dict get $sizes mirror_out_fingers] [dict get $sizes mirror_length] [dict get $sizes bias_ratio] \
            [dict get $sizes load_length] [dict get $sizes load_width] [dict get $chosen least] \
            $binding_row $binding_corner [dict get $choice feasible] [dict get $choice points]] ""
    lappend lines "The sizes written to design/mixer.tcl are listed below." "" "| size | value |" "|---|---|"
    foreach key {pair_fingers pair_length replica_fingers mirror_length mirror_ref_fingers mirror_out_fingers bias_ratio load_width load_length gate_res_width gate_res_length well_res_width well_res_length cin_width cin_length cfb_width cfb_length} {
        lappend lines "| $key | [dict get $sizes $key] |"
    }
    lappend lines ""

    lappend lines "## 2. Method" "" \
        "Every pair configuration of the grid is evaluated at every corner of the specification. The replica sets VGS, found from the table's drain current at VDS = VGS and VBS = 0 for the replica current, and the pair's VDS follows from the load drop. The pumped Volterra engine gives gain, IM3 and IIP3 at the lower RF level and the mean pair current over the LO cycle. A DC run of every mirror candidate at each corner gives the IREF pin voltage, gm/I of the reference device and the output current at the replica's VGS, from which the bias-current error and the operating current follow. The offset and mirror sigma are Pelgrom estimates from the kit's mismatch cards at [dict get $context coldest], the coldest typical corner." "" \
        "A figure's normalised margin is its distance inside the nearer limit in units of the guard, less one, so a point is feasible when every margin is 0 or more. The guards and limits are listed below." "" \
        "| row | limits | guard | sizer's figure |" "|---|---|---|---|"
    set figures_by_row {
        gain            "pumped gain at the lower RF level, dB"
        iip3            "pumped IIP3, dBm"
        current         "2 x mean pair current + mirror output + IREF, mA"
        bias_current    "mirror output at the replica's VGS against bias_ratio x IREF, %"
        mirror          "Pelgrom sigma of the mirror output, %, coldest typical corner"
        offset          "3 x Pelgrom sigma of the IF offset, mV, coldest typical corner"
        iref_compliance "IREF pin voltage of the mirror's DC run, V"
    }
    dict for {name row} $rows {
        lassign $row low high guard
        lassign [dict get $guards $name] amount unit
        set limits [string trim "[expr {$low ne {} ? "min $low" : {}}] [expr {$high ne {} ? "max $high" : {}}]"]
        lappend lines "| $name | $limits | $amount $unit ([format %.4g $guard]) | [dict get $figures_by_row $name] |"
    }
    lappend lines "" [format "The rows if_slope and im3_slope are held by the IM3 condition: the in-phase part of the low IM3 product against the IF tone keeps one sign at every corner, and the product is no more than %.0f dB below the larger of its two parts (third-order coefficients, and second-order coefficients acting twice) at any corner, so no corner sits near a cancellation null. The prediction rows measure the engine against the transient and are judged by the sign-off only. Configurations whose static current already exceeds the guarded current limit are dropped before the engine runs, because the LO only raises the mean current." $null_db] ""

    set pairs [llength [dict get $context pairs]]
    set corners [llength $names]
    set dropped 0
    set failed 0
    lappend lines "## 3. Grid" "" "The grid below comes from design/ranges.tcl." "" "| range | values |" "|---|---|"
    foreach key {pair_finger_counts pair_lengths bias_ratios mirror_ref_counts mirror_lengths load_lengths cfb_sides} {
        lappend lines "| $key | [dict get $ranges $key] |"
    }
    lappend lines "| load_width | [dict get $ranges load_width] |" "" \
        [format "The grid holds %d pair configurations and %d mirror candidates, which make %d points, evaluated at %d corners (%s). The engine ran %d times, and the whole run took %.0f s with %s worker processes." \
            $pairs [llength [dict get $context mirrors]] [dict get $choice points] $corners [join $names {, }] \
            [dict get $choice engine_runs] $seconds [dict get $options jobs]] ""
    set tally [dict get $choice tally]
    set ranked [lsort -stride 2 -index 1 -integer -decreasing [concat {*}[lmap key [lsort [dict keys $tally]] {list $key [dict get $tally $key]}]]]
    lappend lines "The rows that failed most often, counted once per point and corner, are listed below." "" \
        "| row | corner | points failed |" "|---|---|---|"
    foreach {key count} [lrange $ranked 0 19] {
        lappend lines "| [lindex $key 0] | [lindex $key 1] | $count |"
    }
    lappend lines ""

    lappend lines "## 4. Predicted figures" ""
    foreach {title verdict} [list "chosen point" $chosen "runner-up" $runner] {
        if {$verdict eq {}} {
            lappend lines "No other pair configuration is feasible, so there is no runner-up." ""
            continue
        }
        lappend lines [format "The %s (%s, least margin %.3f) predicts the figures below." $title [dict get $verdict key] [dict get $verdict least]] "" \
            "| corner | VGS, V | VDS with LO, V | gain, dB | IIP3, dBm | current, mA | bias current, % | IREF pin, V | IM3 depth, dB | IM3 sign |" \
            "|---|---|---|---|---|---|---|---|---|---|"
        foreach corner $names {
            set measured [dict get $verdict figures $corner]
            set cells [list $corner]
            foreach {name form} {vgs %.4f vds %.4f gain %.3f iip3 %.3f current %.4f bias_current %+.2f iref_compliance %.3f im3_depth %+.2f} {
                if {[dict exists $measured $name]} {
                    lappend cells [format $form [dict get $measured $name]]
                } else {
                    lappend cells -
                }
            }
            lappend cells [expr {[dict exists $measured im3_coefficient] ? ([dict get $measured im3_coefficient] < 0 ? "-" : "+") : "-"}]
            lappend lines "| [join $cells { | }] |"
        }
        set cold [dict get $verdict figures [dict get $context coldest]]
        lappend lines "" [format "At %s the mirror sigma estimate is %s %% and the offset estimate (3 sigma) is %s mV." \
            [dict get $context coldest] \
            [expr {[dict exists $cold mirror] ? [format %.3f [dict get $cold mirror]] : "-"}] \
            [expr {[dict exists $cold offset] ? [format %.2f [dict get $cold offset]] : "-"}]] ""
    }

    lappend lines "## 5. Engine against a transient" ""
    if {$timing eq {}} {
        lappend lines "The timing was not run." ""
    } else {
        set measured [dict get $timing measured]
        lappend lines [format "At %s, one pumped prediction of the chosen point took %.2f s and one two-tone transient (\`signoff sim signoff/mixer.toml twotone --schematic --corner %s\`, both RF levels in one run, FFT and prediction post-processing included) took %.1f s, so the prediction is %.0f times faster. The transient ran on the schematic netlists with the sizer's well estimate and gave %.3f dB of gain against %.3f dB predicted." \
            [dict get $timing corner] [dict get $timing engine] [dict get $timing corner] [dict get $timing transient] \
            [expr {[dict get $timing transient] / [dict get $timing engine]}] [dict get $measured gain_db] \
            [dict get $timing predicted gain_db]] ""
    }
    lappend lines "## 6. Limits of the method" "" \
        "The engine sees the schematic, so wiring resistance and capacitance are left to the 2 dB gain guard. The well capacitance comes from an estimate of the cross-quad's p-wells, L plus 0.45 um a finger over the half's fingers and two dummies, and 3.74 um over the finger width. CFB is held at 0, because the engine does not model it and the cross-quad has no place for it." ""

    set kept [list $kept_heading "" "This section is written from sign-off runs and is not produced by the sizer." ""]
    if {[file readable [dict get $options doc]]} {
        set old [::finebias::extract::read_file [dict get $options doc]]
        set at [string first $kept_heading $old]
        if {$at >= 0} {
            set kept [split [string trimright [string range $old $at end] \n] \n]
        }
    }
    lappend lines {*}$kept
    return [join $lines \n]\n
}
