# ============================================================================
# volterra.tcl    variant Volterra series of the bulk-driven mixer
# ============================================================================

# Phasors follow the thesis: v(t) = 1/2 sum V e^(j w t) over every mix of the
# tones, with V at -w the conjugate of V at w, so a DC value is V/2.  Node
# triples are {gate drain bulk}.  A mix is {a b c}, the frequency
# a f_rf1 + b f_rf2 + c f_lo.  In pumped mode c stays 0 and every response
# is a vector over LO harmonics h = -H .. H.

namespace eval ::finebias::volterra {
    variable nodes          {gate drain bulk}
    variable harmonics      4      ;# LO harmonics of each pumped response
    variable product_reach  8      ;# LO harmonics kept inside products
    variable samples        64     ;# points of the LO cycle
    variable lo_harmonics   8      ;# harmonics of the LO steady state
    variable sweeps         200    ;# Gauss-Seidel sweeps of one pumped solve
    variable settle_steps   60     ;# iterations of a bias or LO steady state
    variable tolerance      1e-10  ;# relative change that ends an iteration
    variable pi             [expr {acos(-1.0)}]
    variable most_gate_ohms 200.0  ;# search limit of the gate's series resistance
}

namespace eval ::finebias::volterra {
    namespace path ::finebias::complex
}

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

# The half circuit of the committed design at one corner, from the design,
# the ranges, the coefficient table's header and the corner's conditions.
proc ::finebias::volterra::circuit {sizes ranges table conditions wells} {
    set params [dict get $conditions params]
    foreach key {lo_dbm rf_dbm f_lo f_rf f_step iref c_if} {
        if {![dict exists $params $key]} {
            error "the corner has no parameter $key"
        }
    }
    dict with params {}
    set source [dict get $ranges source_ohms]
    set lo_volts [expr {sqrt(8 * $source * 1e-3 * pow(10, $lo_dbm / 10.0))}]
    set rf_volts [expr {sqrt(8 * $source * 1e-3 * pow(10, ($rf_dbm - 6.0) / 10.0))}]
    set well_farads [expr {[::finebias::table::header $table well_f_per_um2] * [dict get $wells area]
        + [::finebias::table::header $table well_f_per_um] * [dict get $wells perimeter]}]
    return [dict create \
        shared          1 \
        fingers         [dict get $sizes pair_fingers] \
        replica_fingers [dict get $sizes replica_fingers] \
        bias_amps       [expr {double([dict get $sizes mirror_out_fingers]) / [dict get $sizes mirror_ref_fingers] * $iref}] \
        vdd             [dict get $conditions vdd] \
        f_lo            $f_lo \
        f_rf1           $f_rf \
        f_rf2           [expr {$f_rf + $f_step}] \
        lo_volts        $lo_volts \
        rf_volts        $rf_volts \
        rl              [load_ohms $table [dict get $sizes load_width] [dict get $sizes load_length]] \
        rg              [::finebias::table::header $table rg_ohms] \
        rw              [::finebias::table::header $table rw_ohms] \
        c_cin           [::finebias::table::header $table cin_farads] \
        c_load          $c_if \
        c_well          $well_farads \
        source_ohms     $source \
        couple_farads   [dict get $ranges couple_farads] \
        rf_pin_ohms     [dict get $ranges rf_pin_ohms] \
        gate_ohms       0.0 \
        gate_farads     0.0 \
        wiring          [zero_matrix 3]]
}

# The load resistor at a body length, from the table's resistor at the
# length it was extracted with and its ohms per micron.  A res_high_po is
# linear in its body length, so this holds at every length of the sizer.
proc ::finebias::volterra::load_ohms {table width length} {
    set drawn [::finebias::table::header $table rl_width]
    if {abs($drawn - $width) > 1e-6} {
        error "[dict get $table path]: the table's load resistor is $drawn um wide, not the design's load_width $width um"
    }
    set ohms [::finebias::table::header $table rl_ohms]
    set per_um [::finebias::table::header $table rl_ohms_per_um]
    set extracted [::finebias::table::header $table rl_length]
    return [expr {$ohms + ($length - $extracted) * $per_um}]
}

proc ::finebias::volterra::zero_matrix {size} {
    return [lrepeat $size [lrepeat $size 0.0]]
}

# Area and perimeter of M1's isolated p-well from build/layout/wells.spice.
proc ::finebias::volterra::wells {path} {
    if {![file readable $path]} {
        error "$path: no such well file (make layout writes it)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {lop_well_area=(\S+)} $text -> area] || ![regexp {lop_well_perim=(\S+)} $text -> perimeter]
            || ![string is double -strict $area] || ![string is double -strict $perimeter]} {
        error "$path: no lop_well_area and lop_well_perim"
    }
    return [dict create area $area perimeter $perimeter]
}

# ----------------------------------------------------------------------------
# Small-signal network
# ----------------------------------------------------------------------------

# Admittance of a resistor in series with a capacitor; open at DC.
proc ::finebias::volterra::series_rc {ohms farads omega} {
    if {$omega == 0.0 || $farads <= 0.0} {
        return {0.0 0.0}
    }
    return [inverse [list $ohms [expr {-1.0 / ($omega * $farads)}]]]
}

# Admittances of the source branches at one frequency, as they meet the
# device's gate.  The RF source reaches the gate through the pin network and
# CIN to the CIN end of the gate rail, where RG and the rail's own
# capacitance (gate_farads) also sit, and from there through the rail and
# gate series resistance (gate_ohms).  rf is the Norton admittance of all
# that at the device's gate and ratio the source's share of its open
# voltage, so the drive is rf_volts * ratio * rf.  gate_bias is the DC path
# through RG, which at any other frequency is part of rf.  With a shared
# gate each half carries half of the gate's branches.
proc ::finebias::volterra::branches {circuit omega} {
    dict with circuit {}
    set share [expr {$shared ? 2.0 : 1.0}]
    set series [expr {[info exists gate_ohms] ? $share * $gate_ohms : 0.0}]
    set outer [expr {[info exists gate_farads] ? $gate_farads : 0.0}]
    set bias [expr {1.0 / ($share * ($rg + $z_vb))}]
    set lo [series_rc $source_ohms $couple_farads $omega]
    if {$omega == 0.0} {
        set pin [list $rf_pin_ohms 0.0]
        set gate_bias [list [expr {$series == 0.0 ? $bias : 1.0 / ($series + 1.0 / $bias)}] 0.0]
        return [dict create rf {0.0 0.0} ratio {1.0 0.0} pin $pin gate_bias $gate_bias lo $lo \
            source {0.0 0.0} series $series]
    }
    set source [list $source_ohms [expr {-1.0 / ($omega * $couple_farads)}]]
    set pin [inverse [add [inverse $source] [list [expr {1.0 / $rf_pin_ohms}] 0.0]]]
    set cin [list 0.0 [expr {-1.0 / ($omega * $c_cin)}]]
    set through [inverse [scale $share [add $pin $cin]]]
    if {$outer == 0.0 && $series == 0.0} {
        return [dict create rf $through ratio {1.0 0.0} pin $pin gate_bias [list $bias 0.0] lo $lo \
            source $through series 0.0]
    }
    set node [add [add $through [list $bias 0.0]] [list 0.0 [expr {$omega * $outer}]]]
    set ratio [div $through $node]
    set rf [inverse [add [inverse $node] [list $series 0.0]]]
    return [dict create rf $rf ratio $ratio pin $pin gate_bias {0.0 0.0} lo $lo source $through series $series]
}

# Nodal admittance of the half circuit from the nodal equations (4-5) to
# (4-7), with the device's linear terms and capacitances, the loads, the
# source branches and the wiring capacitance.  Rows and columns follow
# {gate drain bulk}; the drain current gm vg + gmb vb + gds vd leaves the
# drain.  The cx terms add the device's non-reciprocal charge derivatives
# to the drain and bulk rows, which the thesis's five capacitances leave
# out.
proc ::finebias::volterra::admittance {circuit device omega} {
    set branch [branches $circuit $omega]
    set w $omega
    set gm [dict get $device K1_gm]
    set gmb [dict get $device K1_gmb]
    set gds [dict get $device K1_gds]
    foreach name {cgs cgd cgb cdb csb cxdg cxdd cxbg cxbd} { set $name [dict get $device $name] }

    set gate_total [add [add [dict get $branch rf] [dict get $branch gate_bias]] \
        [list 0.0 [expr {$w * ($cgs + $cgd + $cgb)}]]]
    set drain_total [list [expr {1.0 / [dict get $circuit rl] + $gds}] \
        [expr {$w * ($cgd + $cdb + $cxdd + [dict get $circuit c_load])}]]
    set bulk_total [add [dict get $branch lo] [list [expr {1.0 / [dict get $circuit rw]}] \
        [expr {$w * ($cgb + $cdb + $csb + [dict get $circuit c_well])}]]]

    set matrix [list \
        [list $gate_total [list 0.0 [expr {-$w * $cgd}]] [list 0.0 [expr {-$w * $cgb}]]] \
        [list [list $gm [expr {$w * ($cxdg - $cgd)}]] $drain_total [list $gmb [expr {-$w * $cdb}]]] \
        [list [list 0.0 [expr {$w * ($cxbg - $cgb)}]] [list 0.0 [expr {$w * ($cxbd - $cdb)}]] $bulk_total]]

    # wiring capacitance, a nodal matrix of its own
    set wiring [dict get $circuit wiring]
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set farads [lindex $wiring $row $column]
            if {$farads != 0.0} {
                lset matrix $row $column [add [lindex $matrix $row $column] [list 0.0 [expr {$w * $farads}]]]
            }
        }
    }
    return $matrix
}

# The gate is one node for both halves, so a mix whose LO index is odd
# cancels there and the half circuit holds its gate at zero.
proc ::finebias::volterra::gate_held {circuit lo_index} {
    return [expr {[dict get $circuit shared] && $lo_index % 2 != 0}]
}

# Factors of the admittance at one frequency, reduced to drain and bulk
# where the gate is held.
proc ::finebias::volterra::factors {circuit device omega held} {
    set matrix [admittance $circuit $device $omega]
    set label [format "admittance at %.6g Hz" [expr {$omega / (2 * $::finebias::volterra::pi)}]]
    if {$held && [dict exists $circuit device_gate_ohms] && [dict get $circuit device_gate_ohms] > 0.0} {
        set branch [branches $circuit $omega]
        set own [sub [sub [lindex $matrix 0 0] [dict get $branch rf]] [dict get $branch gate_bias]]
        lset matrix 0 0 [add $own [list [expr {1.0 / [dict get $circuit device_gate_ohms]}] 0.0]]
        return [list 0 [factor $matrix $label]]
    }
    if {$held} {
        set matrix [list [lrange [lindex $matrix 1] 1 2] [lrange [lindex $matrix 2] 1 2]]
    }
    return [list $held [factor $matrix $label]]
}

# Node triple from the factors and a current triple into the nodes.
proc ::finebias::volterra::solve_nodes {factored currents} {
    lassign $factored held lu
    if {$held} {
        lassign [apply $lu [lrange $currents 1 2]] drain bulk
        return [list {0.0 0.0} $drain $bulk]
    }
    return [apply $lu $currents]
}

# Signed angular frequency, since a mix such as {1 -1 0} lies below zero
# and sees the conjugate admittance there.
proc ::finebias::volterra::omega {circuit mix {harmonic 0}} {
    variable pi
    lassign $mix a b c
    dict with circuit {}
    return [expr {2 * $pi * ($a * $f_rf1 + $b * $f_rf2 + ($c + $harmonic) * $f_lo)}]
}

# Capacitance that the engine's network leaves out, from the half circuit's
# impedance at one frequency, measured as three columns (the gate, drain
# and bulk voltages for 1 A into each node in turn, LO and RF off).  The
# imaginary part of the measured admittance beyond the engine's own, at the
# static bias, is taken as capacitance.  On an extracted netlist that is
# the wiring, with whatever else the half circuit leaves out, so the matrix
# is not forced to be symmetric.
proc ::finebias::volterra::wiring {table circuit columns omega} {
    return [dict get [probed $table $circuit $columns $omega] wiring]
}

# The half circuit's admittance with no gate series resistance, and the
# part of its gate diagonal that the source branches make.
proc ::finebias::volterra::gate_split {circuit device omega} {
    dict set circuit gate_ohms 0.0
    dict set circuit gate_farads 0.0
    set branch [branches $circuit $omega]
    return [list [admittance $circuit $device $omega] [add [dict get $branch rf] [dict get $branch gate_bias]]]
}

# Model admittance at the probed nodes {gate drain bulk} when the gate pin
# reaches the half's device through a series resistance: the source branches
# stay on the pin and the device sits behind the resistance, which is
# reduced out.
proc ::finebias::volterra::probed_model {circuit device omega ohms} {
    lassign [gate_split $circuit $device $omega] full outside
    if {$ohms <= 0.0} {
        return $full
    }
    set inner $full
    lset inner 0 0 [sub [lindex $full 0 0] $outside]
    set g [list [expr {1.0 / $ohms}] 0.0]
    set pivot [add [lindex $inner 0 0] $g]
    set reduced [list [list [sub [add $outside $g] [div [mul $g $g] $pivot]] \
        [div [mul $g [lindex $inner 0 1]] $pivot] [div [mul $g [lindex $inner 0 2]] $pivot]]]
    foreach i {1 2} {
        set row [list [div [mul $g [lindex $inner $i 0]] $pivot]]
        foreach j {1 2} {
            lappend row [sub [lindex $inner $i $j] [div [mul [lindex $inner $i 0] [lindex $inner 0 $j]] $pivot]]
        }
        lappend reduced $row
    }
    return $reduced
}

# The gate's series resistance and the wiring capacitance from the three
# impedance columns of the probe runs.  The resistance is the one that
# leaves no real part in the gate's residual admittance, found between 0
# and most_gate_ohms; the capacitance is what the residual leaves then.
proc ::finebias::volterra::probed {table circuit columns omega} {
    variable most_gate_ohms
    if {[llength $columns] != 3 || $omega <= 0} {
        error "the wiring needs three impedance columns at a frequency above zero"
    }
    set circuit [bias $table $circuit]
    dict set circuit wiring [zero_matrix 3]
    set device [device_at $table $circuit [dict get $circuit vgs] 0.0 [dict get $circuit vds_static]]
    set impedance {}
    for {set row 0} {$row < 3} {incr row} {
        lappend impedance [lmap column $columns {lindex $column $row}]
    }
    set measured [invert $impedance "measured impedance"]
    set share [expr {[dict get $circuit shared] ? 2.0 : 1.0}]

    set excess [list ::apply {{measured circuit device omega ohms} {
        set model [::finebias::volterra::probed_model $circuit $device $omega $ohms]
        return [lindex [::finebias::complex::sub [lindex $measured 0 0] [lindex $model 0 0]] 0]
    }} $measured $circuit $device $omega]
    # The real part of a resistance in series with the device's gate rises
    # with the resistance only while the resistance stays under the gate's
    # reactance less its own resistance, so the search ends there.
    lassign [gate_split $circuit $device $omega] full outside
    set gate_alone [sub [lindex $full 0 0] $outside]
    set half_ohms 0.0
    if {[{*}$excess 0.0] > 1e-9 * [abs [lindex $measured 0 0]]} {
        if {[abs $gate_alone] == 0.0} {
            error "the gate shows a series resistance, but the device has no gate admittance"
        }
        lassign [inverse $gate_alone] resistance reactance
        set most [expr {min($share * $most_gate_ohms, -$reactance - $resistance)}]
        if {$most <= 0.0 || [{*}$excess $most] > 0.0} {
            error [format "the gate's series resistance is above %g ohm" [expr {max($most, 0.0) / $share}]]
        }
        set half_ohms [bisect $excess 0.0 $most "the gate's series resistance"]
    }

    set model [probed_model $circuit $device $omega $half_ohms]
    set farads [zero_matrix 3]
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set residual [lindex [sub [lindex $measured $row $column] [lindex $model $row $column]] 1]
            lset farads $row $column [expr {$residual / $omega}]
        }
    }
    return [dict create wiring $farads gate_ohms [expr {$half_ohms / $share}]]
}

# The circuit with a probe fit taken in.  The probed gate node is the CIN
# end of the rail, so the gate's own residual capacitance sits there, ahead
# of the series resistance, and the couplings to the drain and bulk stay at
# the device.
proc ::finebias::volterra::with_probe {circuit probed} {
    set wiring [dict get $probed wiring]
    dict set circuit gate_ohms [dict get $probed gate_ohms]
    dict set circuit gate_farads [lindex $wiring 0 0]
    lset wiring 0 0 0.0
    dict set circuit wiring $wiring
    return $circuit
}

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

# Root of a rising or falling function between two limits by bisection.
proc ::finebias::volterra::bisect {function low high what} {
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low * $f_high > 0} {
        error [format "%s has no solution between %.3f and %.3f V" $what $low $high]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [{*}$function $middle]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::finebias::volterra::replica_error {table circuit vgs} {
    set values [::finebias::table::at $table $vgs 0.0 $vgs]
    return [expr {[dict get $circuit replica_fingers] * [dict get $values id] - [dict get $circuit bias_amps]}]
}

proc ::finebias::volterra::load_error {table circuit vgs vbs extra vds} {
    set values [::finebias::table::at $table $vgs $vbs $vds]
    dict with circuit {}
    return [expr {$vds - ($vdd - $rl * ($fingers * [dict get $values id] + $extra))}]
}

# Gate voltage from the replica, which carries the mirror output at
# VDS = VGS and VBS = 0, unless the circuit fixes it.  The drain follows
# from the load line.  Also sets z_vb, the replica node's resistance.
# Where a run has measured the static drain voltage (drain_dc), the gate
# voltage is the one that carries the load's current at that drain, so
# that wiring drops in the replica's and the pair's sources, which the
# table cannot see, move the bias as they move the run.
proc ::finebias::volterra::bias {table circuit} {
    lassign [dict get $table grid] gates bodies drains
    if {[dict exists $circuit vgs]} {
        set vgs [dict get $circuit vgs]
    } elseif {[dict exists $circuit drain_dc]} {
        set vds [dict get $circuit drain_dc]
        set vgs [bisect [list ::apply {{table circuit vds vgs} {
            ::finebias::volterra::load_error $table $circuit $vgs 0.0 0.0 $vds
        }} $table $circuit $vds] [lindex $gates 0] [lindex $gates end] "the gate voltage at the measured drain"]
    } else {
        set low [expr {max([lindex $gates 0], [lindex $drains 0])}]
        set high [expr {min([lindex $gates end], [lindex $drains end])}]
        set vgs [bisect [list replica_error $table $circuit] $low $high "the replica gate voltage"]
    }
    if {![dict exists $circuit z_vb]} {
        set replica [::finebias::table::at $table $vgs 0.0 $vgs]
        set conductance [expr {[dict get $circuit replica_fingers] * ([dict get $replica K1_gm] + [dict get $replica K1_gds])}]
        dict set circuit z_vb [expr {1.0 / $conductance}]
    }
    dict set circuit vgs $vgs
    set vds [bisect [list load_error $table $circuit $vgs 0.0 0.0] [lindex $drains 0] [lindex $drains end] "the drain voltage"]
    dict set circuit vds_static $vds
    return $circuit
}

proc ::finebias::volterra::device_at {table circuit vgs vbs vds} {
    return [::finebias::table::scaled [::finebias::table::at $table $vgs $vbs $vds] [dict get $circuit fingers]]
}

# ----------------------------------------------------------------------------
# Harmonic vectors
# ----------------------------------------------------------------------------
# A vector holds 2R+1 values for h = -R .. R.

proc ::finebias::volterra::reach {vector} {
    return [expr {([llength $vector] - 1) / 2}]
}

proc ::finebias::volterra::zero_vector {reach} {
    return [lrepeat [expr {2 * $reach + 1}] {0.0 0.0}]
}

# The vector of the conjugate signal: X(-h)* at h.
proc ::finebias::volterra::conjugate_vector {vector} {
    return [lreverse [lmap value $vector {conj $value}]]
}

# Second-order mixing current of two phasors: the product of two terms of
# the form 1/2 V e^(j w t) carries 1/2 V1 V2 at the sum of their
# frequencies (Table 4.1).
proc ::finebias::volterra::mix_pair {first second} {
    return [scale 0.5 [mul $first $second]]
}

# Mixing of two vectors of LO harmonics, whose indices add.  The product
# keeps harmonics up to the given reach.
proc ::finebias::volterra::mix {first second limit} {
    set reach_first [reach $first]
    set reach_second [reach $second]
    set reach [expr {min($limit, $reach_first + $reach_second)}]
    set result [zero_vector $reach]
    set i [expr {-$reach_first}]
    foreach a $first {
        if {$a ne {0.0 0.0}} {
            set k [expr {-$reach_second}]
            foreach b $second {
                set h [expr {$i + $k}]
                if {abs($h) <= $reach && $b ne {0.0 0.0}} {
                    set index [expr {$h + $reach}]
                    lset result $index [add [lindex $result $index] [mix_pair $a $b]]
                }
                incr k
            }
        }
        incr i
    }
    return $result
}

proc ::finebias::volterra::add_vectors {first second} {
    set reach [expr {max([reach $first], [reach $second])}]
    set result [zero_vector $reach]
    foreach vector [list $first $second] {
        set offset [expr {$reach - [reach $vector]}]
        set index $offset
        foreach value $vector {
            lset result $index [add [lindex $result $index] $value]
            incr index
        }
    }
    return $result
}

proc ::finebias::volterra::truncate {vector limit} {
    set reach [reach $vector]
    if {$reach <= $limit} {
        return $vector
    }
    return [lrange $vector [expr {$reach - $limit}] [expr {$reach + $limit}]]
}

proc ::finebias::volterra::at_harmonic {vector harmonic} {
    set reach [reach $vector]
    if {abs($harmonic) > $reach} {
        return {0.0 0.0}
    }
    return [lindex $vector [expr {$harmonic + $reach}]]
}

# ----------------------------------------------------------------------------
# Mixes
# ----------------------------------------------------------------------------

proc ::finebias::volterra::negate {mix} {
    return [lmap value $mix {expr {-$value}}]
}

proc ::finebias::volterra::sum_mix {first second} {
    return [lmap a $first b $second {expr {$a + $b}}]
}

# A mix or its negative, whichever has its first non-zero index positive.
proc ::finebias::volterra::canonical {mix} {
    foreach value $mix {
        if {$value > 0} { return $mix }
        if {$value < 0} { return [negate $mix] }
    }
    return $mix
}

# Canonical mixes reached by adding one excitation to each mix of a set.
proc ::finebias::volterra::next_mixes {mixes excitations} {
    set found {}
    foreach mix $mixes {
        foreach excitation $excitations {
            foreach signed [list $excitation [negate $excitation]] {
                set next [canonical [sum_mix $mix $signed]]
                if {$next ni $found} { lappend found $next }
            }
        }
    }
    return [lsort $found]
}

# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------
# state: responses (key "order a b c" to three node vectors), device (the
# coefficients as vectors of LO harmonics), circuit and mode.

proc ::finebias::volterra::response {state order mix node} {
    variable nodes
    set index [lsearch -exact $nodes $node]
    set responses [dict get $state responses]
    set key [concat $order $mix]
    if {[dict exists $responses $key]} {
        return [lindex [dict get $responses $key] $index]
    }
    set key [concat $order [negate $mix]]
    if {[dict exists $responses $key]} {
        return [conjugate_vector [lindex [dict get $responses $key] $index]]
    }
    return {}
}

# Mixes of one order that hold a response, in both signs.
proc ::finebias::volterra::mixes_of {state order} {
    set found {}
    dict for {key value} [dict get $state responses] {
        if {[lindex $key 0] == $order} {
            set mix [lrange $key 1 end]
            lappend found $mix
            if {[negate $mix] ne $mix} {
                lappend found [negate $mix]
            }
        }
    }
    return $found
}

# Product of the node voltages named in slots (gate, drain or bulk, one per
# factor) over every ordered choice of response orders summing to order
# and mixes summing to mix.  Memoised in the state's products.
proc ::finebias::volterra::slot_product {state_name slots order mix} {
    upvar 1 $state_name state
    variable product_reach
    set key [list $slots $order $mix]
    if {[dict exists $state products $key]} {
        return [dict get $state products $key]
    }
    set node [lindex $slots 0]
    set rest [lrange $slots 1 end]
    set result {}
    if {[llength $rest] == 0} {
        set result [response $state $order $mix $node]
    } else {
        for {set first 1} {$first <= $order - [llength $rest]} {incr first} {
            foreach first_mix [mixes_of $state $first] {
                set tail [slot_product state $rest [expr {$order - $first}] [sum_mix $mix [negate $first_mix]]]
                if {$tail eq {}} { continue }
                set head [response $state $first $first_mix $node]
                set term [mix $head $tail $product_reach]
                set result [expr {$result eq {} ? $term : [add_vectors $result $term]}]
            }
        }
    }
    dict set state products $key $result
    return $result
}

# Nonlinear drain current of one order at one mix, by coefficient: a dict
# from coefficient name to a vector of LO harmonics.  Every term of order
# two or more multiplies the product of its node voltages by its
# coefficient, which in pumped mode is itself a signal of LO harmonics and
# mixes with the product.
proc ::finebias::volterra::nonlinear_currents {state_name order mix} {
    upvar 1 $state_name state
    variable harmonics
    set currents [dict create]
    foreach term [::finebias::fit::terms $order] {
        lassign $term j k l
        set factors [expr {$j + $k + $l}]
        if {$factors < 2} { continue }
        set slots [concat [lrepeat $j gate] [lrepeat $k bulk] [lrepeat $l drain]]
        set product [slot_product state $slots $order $mix]
        if {$product eq {}} { continue }
        set name [::finebias::fit::name $term]
        if {[dict get $state mode] eq "thesis"} {
            set coefficient [dict get $state linear $name]
            dict set currents $name [lmap value $product {scale $coefficient $value}]
        } else {
            set coefficient [dict get $state device $name]
            dict set currents $name [truncate [mix $coefficient $product $harmonics] $harmonics]
        }
    }
    return $currents
}

proc ::finebias::volterra::total_current {currents reach} {
    set total [zero_vector $reach]
    dict for {name vector} $currents {
        set total [add_vectors $total $vector]
    }
    return [truncate $total $reach]
}

# ----------------------------------------------------------------------------
# Thesis mode: RF and LO expanded together, coefficients at the bias
# ----------------------------------------------------------------------------

# Response of one order at one mix with the drain current source and any
# excitation, and the drain voltage of each coefficient's current.
proc ::finebias::volterra::thesis_solve {state_name order mix currents excitation} {
    upvar 1 $state_name state
    set circuit [dict get $state circuit]
    set omega [omega $circuit $mix]
    set factored [factors $circuit [dict get $state linear] $omega [gate_held $circuit [lindex $mix 2]]]
    set total [lindex [total_current $currents 0] 0]
    set injected [list [lindex $excitation 0] [sub [lindex $excitation 1] $total] [lindex $excitation 2]]
    set nodes [solve_nodes $factored $injected]
    set parts [dict create]
    dict for {name vector} $currents {
        set alone [solve_nodes $factored [list {0.0 0.0} [scale -1.0 [lindex $vector 0]] {0.0 0.0}]]
        dict set parts $name [lindex $alone 1]
    }
    dict set state responses [concat $order $mix] [lmap value $nodes {list $value}]
    return $parts
}

proc ::finebias::volterra::thesis {table circuit {pin_volts {}} {highest 4}} {
    variable settle_steps
    set circuit [bias $table $circuit]
    set vgs [dict get $circuit vgs]
    set vds [dict get $circuit vds_static]
    set excitations {{1 0 0} {0 1 0} {0 0 1}}

    for {set step 0} {$step < $settle_steps} {incr step} {
        set values [device_at $table $circuit $vgs 0.0 $vds]
        set state [first_order_thesis $table $circuit $values $pin_volts]
        set currents [nonlinear_currents state 2 {0 0 0}]
        set shift [expr {0.5 * [lindex [lindex [total_current $currents 0] 0] 0]}]
        set next [bisect [list load_error $table $circuit $vgs 0.0 $shift] \
            [lindex [dict get $table grid] 2 0] [lindex [dict get $table grid] 2 end] "the drain voltage with the LO applied"]
        set change [expr {abs($next - $vds)}]
        set vds $next
        if {$change < 1e-7} { break }
    }
    if {$change >= 1e-7} {
        error "the drain DC shift did not settle in $settle_steps steps"
    }
    set values [device_at $table $circuit $vgs 0.0 $vds]
    set state [first_order_thesis $table $circuit $values $pin_volts]

    set contributions [dict create]
    set mixes $excitations
    for {set order 2} {$order <= $highest} {incr order} {
        set mixes [next_mixes $mixes $excitations]
        if {$order == $highest} {
            set mixes {{1 0 -1} {2 -1 -1} {1 -2 1}}
        }
        foreach mix $mixes {
            set currents [nonlinear_currents state $order $mix]
            set parts [thesis_solve state $order $mix $currents {{0.0 0.0} {0.0 0.0} {0.0 0.0}}]
            dict set contributions $order $mix $parts
        }
    }
    dict set state vds $vds
    dict set state contributions $contributions
    return [figures $state thesis]
}

proc ::finebias::volterra::first_order_thesis {table circuit values pin_volts} {
    set state [dict create circuit $circuit responses {} products {} mode thesis linear $values]
    excite state $pin_volts thesis_solve
    return $state
}

# First-order responses to both RF tones and, in thesis mode, the LO.  The
# RF source is scaled so that the pin carries pin_volts when given.
proc ::finebias::volterra::excite {state_name pin_volts solver} {
    upvar 1 $state_name state
    set circuit [dict get $state circuit]
    foreach mix {{1 0 0} {0 1 0}} {
        set omega [omega $circuit $mix]
        set branch [branches $circuit $omega]
        set drive [mul [mul [list [dict get $circuit rf_volts] 0.0] [dict get $branch ratio]] [dict get $branch rf]]
        $solver state 1 $mix {} [list $drive {0.0 0.0} {0.0 0.0}]
        set gate [at_harmonic [response $state 1 $mix gate] 0]
        set pin [pin_voltage $circuit $branch [dict get $circuit rf_volts] $gate]
        dict set state pin $mix $pin
        if {$pin_volts ne {}} {
            set factor [expr {[lindex $pin_volts [expr {$mix eq {1 0 0} ? 0 : 1}]] / [abs $pin]}]
            set key [concat 1 $mix]
            set scaled [lmap vector [dict get $state responses $key] {lmap value $vector {scale $factor $value}}]
            dict set state responses $key $scaled
            dict set state pin $mix [scale $factor $pin]
        }
    }
    if {[dict get $state mode] eq "thesis"} {
        set omega [omega $circuit {0 0 1}]
        set branch [branches $circuit $omega]
        set drive [mul [list [dict get $circuit lo_volts] 0.0] [dict get $branch lo]]
        $solver state 1 {0 0 1} {} [list {0.0 0.0} {0.0 0.0} $drive]
    }
}

# RF pin voltage: the Thevenin source less the drop across its own
# impedance, which carries the current into CIN.  The CIN end of the rail
# lies the series resistance's drop above the device's gate.
proc ::finebias::volterra::pin_voltage {circuit branch source gate} {
    set share [expr {[dict get $circuit shared] ? 2.0 : 1.0}]
    set open [mul [list $source 0.0] [dict get $branch ratio]]
    set rail [mul [dict get $branch rf] [sub $open $gate]]
    set outer [add $gate [scale [dict get $branch series] $rail]]
    set current [scale $share [mul [dict get $branch source] [sub [list $source 0.0] $outer]]]
    return [sub [list $source 0.0] [mul $current [dict get $branch pin]]]
}

# ----------------------------------------------------------------------------
# Pumped mode: the LO exact over its cycle, RF orders one to four
# ----------------------------------------------------------------------------

# LO steady state of the half circuit with the RF off: the drain current is
# taken from the table along the cycle and fed back through the passive
# network, whose device capacitances are the cycle's average, until the
# node harmonics settle.  The drain DC shift of equation (4-19) is the
# harmonic h = 0.
proc ::finebias::volterra::lo_cycle {table circuit} {
    variable samples
    variable lo_harmonics
    variable settle_steps
    variable pi
    dict with circuit {}
    set vgs [dict get $circuit vgs]
    set count $samples
    set reach $lo_harmonics

    # node phasors per harmonic 0 .. reach, DC as actual volts
    set nodes [dict create]
    for {set h 0} {$h <= $reach} {incr h} {
        dict set nodes $h [list {0.0 0.0} {0.0 0.0} {0.0 0.0}]
    }
    dict set nodes 0 [list [list $vgs 0.0] [list $vds_static 0.0] {0.0 0.0}]
    set average [device_at $table $circuit $vgs 0.0 $vds_static]

    set change Inf
    for {set step 0} {$step < $settle_steps} {incr step} {
        set trajectory [trajectory $nodes $count $reach]
        set currents {}
        set sums [dict create cgs 0.0 cgd 0.0 cgb 0.0 cdb 0.0 csb 0.0 cxdg 0.0 cxdd 0.0 cxbg 0.0 cxbd 0.0]
        foreach point $trajectory {
            lassign $point vg vd vb
            set values [device_at $table $circuit $vg $vb $vd]
            lappend currents [dict get $values id]
            foreach name {cgs cgd cgb cdb csb cxdg cxdd cxbg cxbd} {
                dict set sums $name [expr {[dict get $sums $name] + [dict get $values $name]}]
            }
        }
        foreach name {cgs cgd cgb cdb csb cxdg cxdd cxbg cxbd} {
            dict set average $name [expr {[dict get $sums $name] / $count}]
        }
        set spectrum [fourier $currents $reach]

        # passive network with the device current as a source at the drain
        set passive [dict merge $average {K1_gm 0.0 K1_gmb 0.0 K1_gds 0.0}]
        set next [dict create]
        set drain_dc [expr {$vdd - $rl * [lindex [lindex $spectrum 0] 0]}]
        dict set next 0 [list [list $vgs 0.0] [list $drain_dc 0.0] {0.0 0.0}]
        for {set h 1} {$h <= $reach} {incr h} {
            set omega [expr {2 * $pi * $h * $f_lo}]
            set branch [branches $circuit $omega]
            set drive {0.0 0.0}
            if {$h == 1} {
                set drive [mul [list $lo_volts 0.0] [dict get $branch lo]]
            }
            set factored [factors $circuit $passive $omega [gate_held $circuit $h]]
            dict set next $h [solve_nodes $factored [list {0.0 0.0} [scale -1.0 [lindex $spectrum $h]] $drive]]
        }
        set change 0.0
        set size 0.0
        for {set h 0} {$h <= $reach} {incr h} {
            foreach old [dict get $nodes $h] new [dict get $next $h] {
                set change [expr {max($change, [abs [sub $new $old]])}]
                set size [expr {max($size, [abs $new])}]
            }
        }
        set nodes $next
        if {$change <= 1e-9 * $size} { break }
    }
    if {$change > 1e-9 * $size} {
        error "the LO steady state did not settle in $settle_steps steps"
    }
    return [dict create nodes $nodes average $average trajectory [trajectory $nodes $count $reach]]
}

# Node voltages at evenly spaced points of the LO cycle, from harmonics
# 0 .. reach whose DC entry holds actual volts.
proc ::finebias::volterra::trajectory {nodes count reach} {
    variable pi
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        set theta [expr {2 * $pi * $i / $count}]
        set point {}
        for {set node 0} {$node < 3} {incr node} {
            set value [lindex [dict get $nodes 0] $node 0]
            for {set h 1} {$h <= $reach} {incr h} {
                lassign [lindex [dict get $nodes $h] $node] real imaginary
                set value [expr {$value + $real * cos($h * $theta) - $imaginary * sin($h * $theta)}]
            }
            lappend point $value
        }
        lappend points $point
    }
    return $points
}

# One-sided harmonics 0 .. reach of samples over one cycle: the DC entry is
# the mean, the others the phasor amplitude.
proc ::finebias::volterra::fourier {values reach} {
    variable pi
    set count [llength $values]
    set result {}
    for {set h 0} {$h <= $reach} {incr h} {
        set real 0.0
        set imaginary 0.0
        set i 0
        foreach value $values {
            set theta [expr {2 * $pi * $h * $i / $count}]
            set real [expr {$real + $value * cos($theta)}]
            set imaginary [expr {$imaginary - $value * sin($theta)}]
            incr i
        }
        set factor [expr {$h == 0 ? 1.0 / $count : 2.0 / $count}]
        lappend result [list [expr {$factor * $real}] [expr {$factor * $imaginary}]]
    }
    return $result
}

# Coefficients along the cycle as vectors of LO harmonics in the thesis's
# convention, so a constant K holds 2 K at h = 0.
proc ::finebias::volterra::pumped_device {table circuit cycle} {
    variable product_reach
    set samples_by_name [dict create]
    foreach point [dict get $cycle trajectory] {
        lassign $point vg vd vb
        set values [device_at $table $circuit $vg $vb $vd]
        dict for {name value} $values {
            dict lappend samples_by_name $name $value
        }
    }
    set device [dict create]
    foreach term [::finebias::fit::terms] {
        set name [::finebias::fit::name $term]
        set spectrum [fourier [dict get $samples_by_name $name] $product_reach]
        set positive $spectrum
        lset positive 0 [scale 2.0 [lindex $spectrum 0]]
        set negative [lmap value [lreverse [lrange $positive 1 end]] {conj $value}]
        dict set device $name [concat $negative $positive]
    }
    return $device
}

# Conversion solve of one order at one mix: the drain current of every
# harmonic mixes the LO harmonics of gm, gmb and gds with the node voltages
# of the other harmonics, and each harmonic is solved against its own
# admittance by block Gauss-Seidel sweeps.
proc ::finebias::volterra::pumped_solve {state_name order mix currents excitation} {
    upvar 1 $state_name state
    variable harmonics
    variable sweeps
    variable tolerance
    set circuit [dict get $state circuit]
    set linear [dict get $state linear]
    set device [dict get $state device]
    set source [total_current $currents $harmonics]

    set factored [dict create]
    set right [dict create]
    set nodes [dict create]
    for {set h -$harmonics} {$h <= $harmonics} {incr h} {
        set omega [omega $circuit $mix $h]
        dict set factored $h [factors $circuit $linear $omega [gate_held $circuit $h]]
        set drive {{0.0 0.0} {0.0 0.0} {0.0 0.0}}
        if {$h == 0 && $excitation ne {}} {
            set drive $excitation
        }
        dict set right $h [list [lindex $drive 0] [sub [lindex $drive 1] [at_harmonic $source $h]] [lindex $drive 2]]
        dict set nodes $h {{0.0 0.0} {0.0 0.0} {0.0 0.0}}
    }

    set pumps [lmap name {K1_gm K1_gds K1_gmb} {dict get $device $name}]
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set change 0.0
        set size 0.0
        for {set h -$harmonics} {$h <= $harmonics} {incr h} {
            # drain current from the other harmonics, through the pumped K1
            set coupled {0.0 0.0}
            for {set other -$harmonics} {$other <= $harmonics} {incr other} {
                if {$other == $h} { continue }
                foreach pump $pumps voltage [dict get $nodes $other] {
                    if {$voltage eq {0.0 0.0}} { continue }
                    set coupled [add $coupled [mix_pair [at_harmonic $pump [expr {$h - $other}]] $voltage]]
                }
            }
            lassign [dict get $right $h] gate drain bulk
            set solved [solve_nodes [dict get $factored $h] [list $gate [sub $drain $coupled] $bulk]]
            foreach old [dict get $nodes $h] new $solved {
                set change [expr {max($change, [abs [sub $new $old]])}]
                set size [expr {max($size, [abs $new])}]
            }
            dict set nodes $h $solved
        }
        if {$change <= $tolerance * $size} { break }
    }
    if {$change > $tolerance * $size} {
        error "the pumped solve of order $order at mix {$mix} did not converge in $sweeps sweeps"
    }

    set vectors {{} {} {}}
    for {set h -$harmonics} {$h <= $harmonics} {incr h} {
        foreach node {0 1 2} {
            lset vectors $node [concat [lindex $vectors $node] [list [lindex [dict get $nodes $h] $node]]]
        }
    }
    dict set state responses [concat $order $mix] $vectors
    return {}
}

proc ::finebias::volterra::pumped {table circuit {pin_volts {}} {highest 4}} {
    set circuit [bias $table $circuit]
    set cycle [lo_cycle $table $circuit]
    set device [pumped_device $table $circuit $cycle]

    # time-average linear terms and capacitances for each harmonic's solve
    set linear [dict get $cycle average]
    foreach name {K1_gm K1_gmb K1_gds} {
        dict set linear $name [expr {0.5 * [lindex [at_harmonic [dict get $device $name] 0] 0]}]
    }
    set state [dict create circuit $circuit responses {} products {} mode pumped \
        device $device linear $linear]
    excite state $pin_volts pumped_solve

    set excitations {{1 0 0} {0 1 0}}
    set mixes $excitations
    for {set order 2} {$order <= $highest} {incr order} {
        set mixes [next_mixes $mixes $excitations]
        foreach mix $mixes {
            pumped_solve state $order $mix [nonlinear_currents state $order $mix] {}
        }
    }
    dict set state vds [lindex [dict get $cycle nodes 0] 1 0]
    dict set state cycle $cycle
    set result [figures $state pumped]
    dict set result im3_parts [im3_parts state]
    dict set result cycle_means [cycle_means $table $circuit $cycle]
    return $result
}

# The low IM3 product split by the order of the coefficients that make it:
# third-order coefficients on first-order voltages, and second-order
# coefficients on first- and second-order voltages.  The pumped solve is
# linear in its currents, so the two parts add up to the whole product.
proc ::finebias::volterra::im3_parts {state_name} {
    upvar 1 $state_name state
    set currents [nonlinear_currents state 3 {2 -1 0}]
    set parts {}
    foreach prefix {K3_ K2_} {
        set part [dict filter $currents key $prefix*]
        set copy $state
        pumped_solve copy 3 {2 -1 0} $part {}
        lappend parts [output_of copy 3 {2 -1 -1}]
    }
    return $parts
}

# Output phasor of one order's response alone at a pumped mix.
proc ::finebias::volterra::output_of {state_name order mix} {
    upvar 1 $state_name state
    set vector [response $state $order [lreplace $mix 2 2 0] drain]
    set share [expr {[dict get $state circuit shared] ? 2.0 : 1.0}]
    return [scale $share [at_harmonic $vector [lindex $mix 2]]]
}

# Mean drain current, gm and gds of one pair device over the LO cycle.
proc ::finebias::volterra::cycle_means {table circuit cycle} {
    set sums {K1_gm 0.0 K1_gds 0.0 id 0.0}
    foreach point [dict get $cycle trajectory] {
        lassign $point vg vd vb
        set values [device_at $table $circuit $vg $vb $vd]
        foreach name {K1_gm K1_gds id} {
            dict set sums $name [expr {[dict get $sums $name] + [dict get $values $name]}]
        }
    }
    set count [llength [dict get $cycle trajectory]]
    return [dict map {name sum} $sums {expr {$sum / $count}}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Drain phasor of the differential output at one mix: the IF tones have an
# odd LO index, so IFN carries the negative of IFP and the output is twice
# the half circuit's drain.
proc ::finebias::volterra::output {state mix highest} {
    set total {0.0 0.0}
    if {[dict get $state mode] eq "thesis"} {
        set key_mix $mix
        set harmonic 0
    } else {
        set key_mix [lreplace $mix 2 2 0]
        set harmonic [lindex $mix 2]
    }
    for {set order 1} {$order <= $highest} {incr order} {
        set vector [response $state $order $key_mix drain]
        if {$vector ne {}} {
            set total [add $total [at_harmonic $vector $harmonic]]
        }
    }
    set share [expr {[dict get $state circuit shared] ? 2.0 : 1.0}]
    return [scale $share $total]
}

proc ::finebias::volterra::db {volts} {
    if {!($volts > 0)} {
        error "a predicted tone of $volts V has no level in dB"
    }
    return [expr {20.0 * log10($volts)}]
}

proc ::finebias::volterra::figures {state mode} {
    set highest 0
    dict for {key value} [dict get $state responses] {
        set highest [expr {max($highest, [lindex $key 0])}]
    }
    set pin [abs [dict get $state pin {1 0 0}]]
    set if_volts [abs [output $state {1 0 -1} $highest]]
    set low [abs [output $state {2 -1 -1} $highest]]
    set high [abs [output $state {1 -2 1} $highest]]
    set im3_volts [expr {sqrt(($low * $low + $high * $high) / 2.0)}]
    set gain [expr {[db $if_volts] - [db $pin]}]
    set input_dbm [expr {[db $pin] + 10.0}]
    set im3_dbm [expr {[db $im3_volts] + 10.0}]
    set if_dbm [expr {[db $if_volts] + 10.0}]
    set circuit [dict get $state circuit]
    set result [dict create mode $mode gain_db $gain im3_dbm $im3_dbm \
        iip3_dbm [expr {$input_dbm + ($if_dbm - $im3_dbm) / 2.0}] \
        pin_volts $pin if_volts $if_volts im3_volts $im3_volts \
        pin_phasor [dict get $state pin {1 0 0}] if_phasor [output $state {1 0 -1} $highest] \
        im3_phasor [output $state {2 -1 -1} $highest] \
        vgs [dict get $circuit vgs] vds_static [dict get $circuit vds_static] vds [dict get $state vds]]
    if {$mode eq "thesis"} {
        dict set result contributions [shares $state $pin]
    } else {
        set cycle [dict get $state cycle]
        dict set result bulk_lo_volts [abs [lindex [dict get $cycle nodes 1] 2]]
        dict set result drain_lo_volts [abs [lindex [dict get $cycle nodes 1] 1]]
    }
    return $result
}

# Each coefficient's share of the IF at the first tone and of the IM3
# products, from the drain voltage that its current alone gives.  A share
# is the coefficient's part of the total in phase with it, in percent.
proc ::finebias::volterra::shares {state pin} {
    set contributions [dict get $state contributions]
    set table [dict create]
    foreach {figure mixes} {gain {{1 0 -1}} im3 {{2 -1 -1}}} {
        set parts [dict create]
        set total {0.0 0.0}
        foreach mix $mixes {
            dict for {order by_mix} $contributions {
                if {![dict exists $by_mix $mix]} { continue }
                dict for {name value} [dict get $by_mix $mix] {
                    if {[dict exists $parts $name]} {
                        dict set parts $name [add [dict get $parts $name] $value]
                    } else {
                        dict set parts $name $value
                    }
                    set total [add $total $value]
                }
            }
        }
        set size [expr {pow([abs $total], 2)}]
        dict for {name value} $parts {
            lassign $value real imaginary
            lassign $total total_real total_imaginary
            set share [expr {$size > 0 ? 100.0 * ($real * $total_real + $imaginary * $total_imaginary) / $size : 0.0}]
            dict set table $name $figure [list [expr {2.0 * [abs $value]}] $share]
        }
    }
    return $table
}
