# ============================================================================
# model.tcl    parameters of the behavioural mixer model
# ============================================================================

namespace eval ::finebias::model {
    variable samples 256          ;# points of the LO cycle in the model's figures
    variable names {
        cin cgate rg rin rw rwell cwell cbulk rl cdrain
        iref0 vsg0 nvt_ref vgs0 nvt_bias ratio
        i0 centre0 width0 a1 centre1 width1 a2 centre2 width2 a3 centre3 width3
    }
    # coefficients whose curves are blended between two tables' temperatures
    variable blended {i0 centre0 width0 a1 centre1 width1 a2 centre2 width2 a3 centre3 width3}
    variable pi [expr {acos(-1.0)}]
    variable lo_levels {-6.0 -3.0}  ;# LO steps below the corner's, dB, whose engine figures shape the model
    namespace path ::finebias::complex
}

# ----------------------------------------------------------------------------
# Switching functions
# ----------------------------------------------------------------------------
# As views/mixer.va evaluates it: a logistic step in the well voltage.

proc ::finebias::model::switched {v centre width} {
    set x [expr {($v - $centre) / $width}]
    set x [expr {max(-40.0, min(40.0, $x))}]
    return [expr {1.0 / (1.0 + exp(-$x))}]
}

# Least score over a grid of centre and width, then two finer grids, each
# one step of the last wide round the best so far.  score is a command
# prefix taking a centre and a width and returning {error extra}, or {} for
# a point that cannot be scored.  Returns {centre width error extra}.
proc ::finebias::model::grid_search {centre_range width_range divisor score} {
    set best {}
    foreach round {0 1 2} {
        lassign $centre_range c_low c_high c_step
        lassign $width_range w_low w_high w_step
        for {set c $c_low} {$c <= $c_high + 1e-12} {set c [expr {$c + $c_step}]} {
            for {set w $w_low} {$w <= $w_high + 1e-12} {set w [expr {$w + $w_step}]} {
                if {$w <= 0.0} { continue }
                set scored [{*}$score $c $w]
                if {$scored eq {}} { continue }
                lassign $scored error extra
                if {$best eq {} || $error < [lindex $best 2]} {
                    set best [list $c $w $error $extra]
                }
            }
        }
        if {$best eq {}} {
            return {}
        }
        lassign $best c w
        set c_step [expr {$c_step / $divisor}]
        set w_step [expr {$w_step / $divisor}]
        set centre_range [list [expr {$c - $divisor * $c_step}] [expr {$c + $divisor * $c_step}] $c_step]
        set width_range [list [expr {max($w_step, $w - $divisor * $w_step)}] [expr {$w + $divisor * $w_step}] $w_step]
    }
    return $best
}

# Weighted residual of the best amplitude for one centre and width, the
# amplitude being linear.
proc ::finebias::model::curve_score {points shape largest c w} {
    set cross 0.0
    set square 0.0
    foreach point $points {
        lassign $point v value
        set weight [expr {1.0 / max(abs($value), 0.05 * $largest) ** 2}]
        set basis [$shape $v $c $w]
        set cross [expr {$cross + $weight * $basis * $value}]
        set square [expr {$square + $weight * $basis * $basis}]
    }
    if {$square == 0.0} {
        return {}
    }
    set amplitude [expr {$cross / $square}]
    set residual 0.0
    foreach point $points {
        lassign $point v value
        set weight [expr {1.0 / max(abs($value), 0.05 * $largest) ** 2}]
        set residual [expr {$residual + $weight * ($value - $amplitude * [$shape $v $c $w]) ** 2}]
    }
    return [list $residual $amplitude]
}

# Least-squares fit of amplitude * shape((v - centre) / width) to points
# {v value}, weighted by each value's size so that the small end of an
# exponential counts as much as the large one.
proc ::finebias::model::fit_curve {points shape what} {
    if {[llength $points] < 4} {
        error "$what: [llength $points] points are too few for a fit"
    }
    set largest 0.0
    foreach point $points {
        lassign $point v value
        if {![string is double -strict $value] || $value != $value} {
            error "$what: '$value' at $v V is not a number"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    if {$largest == 0.0} {
        return [list 0.0 0.0 0.1 0.0]
    }
    set best [grid_search {-0.8 1.0 0.02} {0.01 0.5 0.01} 10.0 \
        [list ::finebias::model::curve_score $points $shape $largest]]
    if {$best eq {}} {
        error "$what: no centre and width give a fit"
    }
    lassign $best c w residual amplitude
    return [list $amplitude $c $w [expr {sqrt($residual / [llength $points])}]]
}

# ----------------------------------------------------------------------------
# The model's own figures
# ----------------------------------------------------------------------------

# Complex amplitude of harmonic h of samples over one cycle, such that
# f = sum over h of c_h e^(j h theta).
proc ::finebias::model::harmonic {values h} {
    variable pi
    set count [llength $values]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $values {
        set theta [expr {2 * $pi * $n / $count}]
        set real [expr {$real + $value * cos($h * $theta)}]
        set imaginary [expr {$imaginary - $value * sin($h * $theta)}]
        incr n
    }
    return [list [expr {$real / $count}] [expr {$imaginary / $count}]]
}

# LO amplitude at each device body from the bench's 50 ohm source through
# 100 pF into RW at the pin and, behind RWELL, the well's capacitance.
proc ::finebias::model::well_volts {params lo_dbm f_lo} {
    variable pi
    set source_ohms 50.0
    set lo_volts [expr {sqrt(8 * $source_ohms * 1e-3 * pow(10, $lo_dbm / 10.0))}]
    set w [expr {2 * $pi * $f_lo}]
    set source [list $source_ohms [expr {-1.0 / ($w * 100e-12)}]]
    set body [list 0.0 [expr {-1.0 / ($w * ([dict get $params cwell] + [dict get $params cbulk]))}]]
    set branch [add [list [dict get $params rwell] 0.0] $body]
    set pin [add [list [expr {1.0 / [dict get $params rw]}] 0.0] [inverse $branch]]
    set at_pin [inverse [add {1.0 0.0} [mul $source $pin]]]
    return [expr {$lo_volts * [abs [mul $at_pin [div $body $branch]]]}]
}

# ----------------------------------------------------------------------------
# Port impedances of the model
# ----------------------------------------------------------------------------
# LO and RF off, VDD, VSS and the bias node held: the RF pin sees RIN, CIN
# and the gate's RG and capacitance, each LO pin RW beside RWELL and the
# well's capacitance.  The LO port is differential, so twice one side.

proc ::finebias::model::rf_impedance {params f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set gate [inverse [list [expr {1.0 / [dict get $params rg]}] [expr {$w * [dict get $params cgate]}]]]
    return [add [list [dict get $params rin] [expr {-1.0 / ($w * [dict get $params cin])}]] $gate]
}

proc ::finebias::model::lo_impedance {params f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set branch [list [dict get $params rwell] [expr {-1.0 / ($w * ([dict get $params cwell] + [dict get $params cbulk]))}]]
    set side [inverse [add [list [expr {1.0 / [dict get $params rw]}] 0.0] [inverse $branch]]]
    return [scale 2.0 $side]
}

# RIN that gives the model the real part of the block's RF impedance.
proc ::finebias::model::input_loss {params block f} {
    set lossless [rf_impedance [dict replace $params rin 0.0] $f]
    set ohms [expr {[lindex $block 0] - [lindex $lossless 0]}]
    if {$ohms < 0.0} {
        error [format "the block's RF input has %.4g ohm of real part, less than the model's %.4g ohm without RIN" \
            [lindex $block 0] [lindex $lossless 0]]
    }
    return $ohms
}

# RWELL that gives the model the real part of the block's LO impedance.
# The real part rises with RWELL up to the well's reactance, so the search
# stays below it.
proc ::finebias::model::well_loss {params block f} {
    variable pi
    set wanted [lindex $block 0]
    set real [list ::apply {{params f wanted ohms} {
        expr {[lindex [::finebias::model::lo_impedance [dict replace $params rwell $ohms] $f] 0] - $wanted}
    }} $params $f $wanted]
    set most [expr {1.0 / (2 * $pi * $f * ([dict get $params cwell] + [dict get $params cbulk]))}]
    if {[{*}$real 0.0] > 0.0} {
        error [format "the block's LO port has %.4g ohm of real part, less than the model's %.4g ohm without RWELL" \
            $wanted [expr {$wanted + [{*}$real 0.0]}]]
    }
    if {[{*}$real $most] < 0.0} {
        error [format "the block's LO port has %.4g ohm of real part, more than RWELL up to %.4g ohm gives" $wanted $most]
    }
    set low 0.0
    set high $most
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$real $middle] < 0.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Size of the first LO harmonic of a logistic of the well voltage.
proc ::finebias::model::lo_harmonic {well_volts centre width} {
    variable pi
    set count 64
    set sum 0.0
    for {set n 0} {$n < $count} {incr n} {
        set theta [expr {2 * $pi * $n / $count}]
        set sum [expr {$sum + [switched [expr {$well_volts * cos($theta)}] $centre $width] * cos($theta)}]
    }
    return [expr {abs($sum) / $count}]
}

# Centre and width of a logistic whose first LO harmonic grows with the well
# amplitude as wanted: wanted holds dB against the harmonic at the
# reference amplitude, one for each other amplitude.
proc ::finebias::model::shape_score {reference amplitudes wanted c w} {
    set base [lo_harmonic $reference $c $w]
    if {!($base > 0.0)} {
        return {}
    }
    set error 0.0
    foreach amplitude $amplitudes target $wanted {
        set one [lo_harmonic $amplitude $c $w]
        if {!($one > 0.0)} {
            return {}
        }
        set error [expr {$error + (20.0 * log10($one / $base) - $target) ** 2}]
    }
    return [list $error {}]
}

proc ::finebias::model::fit_shape {reference amplitudes wanted what} {
    set best [grid_search {-0.4 1.2 0.04} {0.02 0.5 0.02} 5.0 \
        [list ::finebias::model::shape_score $reference $amplitudes $wanted]]
    if {$best eq {}} {
        error "$what: no logistic follows the engine over the LO levels"
    }
    lassign $best c w error
    return [list $c $w [expr {sqrt($error / [llength $amplitudes])}]]
}

# Well amplitude, gate transfer, load impedance and the coefficients over
# the LO cycle as the model's own network gives them, then gain, IIP3 and
# the mean drain current of one device.  IF and IM3 leave each device with
# opposite signs, so the differential output is twice one device's.
proc ::finebias::model::figures {params conditions} {
    variable samples
    variable pi
    dict with params {}
    set p [dict get $conditions params]
    set f_lo [dict get $p f_lo]
    set f_rf [dict get $p f_rf]
    set f_step [dict get $p f_step]
    set c_if [dict get $p c_if]
    set well_volts [well_volts $params [dict get $p lo_dbm] $f_lo]

    # RF pin to gate
    set w [expr {2 * $pi * $f_rf}]
    set below [inverse [list [expr {1.0 / $rg}] [expr {$w * $cgate}]]]
    set above [list $rin [expr {-1.0 / ($w * $cin)}]]
    set gate [abs [div $below [add $below $above]]]

    # coefficients over the LO cycle
    set first {}
    set third {}
    set current {}
    for {set n 0} {$n < $samples} {incr n} {
        set v [expr {$well_volts * cos(2 * $pi * $n / $samples)}]
        lappend first [expr {$a1 * [switched $v $centre1 $width1]}]
        lappend third [expr {$a3 * [switched $v $centre3 $width3]}]
        lappend current [expr {$i0 * [switched $v $centre0 $width0]}]
    }
    set first_lo [abs [harmonic $first 1]]
    set third_lo [abs [harmonic $third 1]]
    set mean_amps [lindex [harmonic $current 0] 0]

    # outputs for 1 V at the RF pin
    set load {}
    foreach f [list [expr {$f_rf - $f_lo}] [expr {$f_rf - 2 * $f_step - $f_lo}] [expr {$f_rf + 2 * $f_step - $f_lo}]] {
        lappend load [abs [inverse [list [expr {1.0 / $rl}] [expr {2 * $pi * $f * ($cdrain + $c_if)}]]]]
    }
    set if_volts [expr {2.0 * $first_lo * $gate * [lindex $load 0]}]
    set low [expr {2.0 * $third_lo * 0.75 * $gate ** 3 * [lindex $load 1]}]
    set high [expr {2.0 * $third_lo * 0.75 * $gate ** 3 * [lindex $load 2]}]
    set im3_volts [expr {sqrt(($low * $low + $high * $high) / 2.0)}]
    if {!($if_volts > 0.0) || !($im3_volts > 0.0)} {
        error "the model gives no IF or no IM3 at its LO"
    }
    set gain_db [expr {20.0 * log10($if_volts)}]
    set iip3_dbm [expr {10.0 + (20.0 * log10($if_volts) - 20.0 * log10($im3_volts)) / 2.0}]
    return [dict create gain_db $gain_db iip3_dbm $iip3_dbm pair_amps $mean_amps well_volts $well_volts \
        gate_transfer $gate first_lo $first_lo third_lo $third_lo]
}

# ----------------------------------------------------------------------------
# Parameters of one corner
# ----------------------------------------------------------------------------

proc ::finebias::model::curve {table circuit vgs vds name} {
    lassign [dict get $table grid] gates bodies drains
    set points {}
    foreach vbs $bodies {
        set values [::finebias::volterra::device_at $table $circuit $vgs $vbs $vds]
        lappend points [list $vbs [dict get $values $name]]
    }
    return $points
}

# Parameters from the engine on the probed wiring of a netlist: the network
# from the table's passives, the device's capacitances at the bias and the
# probes' residual capacitance; the coefficients' shapes along the table's
# VBS axis at the bias; and their sizes scaled so that the model's own
# gain, IIP3 and mean current equal the engine's at the corner's LO and RF.
proc ::finebias::model::fit {root corner netlist folder {table_path ""}} {
    variable names
    set conditions [dict merge [dict create corner $corner] [::finebias::limits::corner $corner]]
    lassign [::finebias::probe::design_circuit $root $corner $conditions $table_path] table circuit
    set sizes [::finebias::design::sizes [file join $root design mixer.tcl]]
    set length [::finebias::table::header $table l]
    if {abs($length - [dict get $sizes pair_length]) > 1e-9} {
        error "[dict get $table path]: the table is of L = $length um, not the design's pair_length [dict get $sizes pair_length] um"
    }
    if {[::finebias::table::header $table corner] ne $corner} {
        error "[dict get $table path]: the table is of corner [::finebias::table::header $table corner], not $corner"
    }
    set circuit [::finebias::probe::fitted $table $circuit [::finebias::probe::run $root $corner $netlist $folder]]
    set engine [::finebias::volterra::pumped $table $circuit]
    set circuit [::finebias::volterra::bias $table $circuit]
    set vgs [dict get $circuit vgs]
    set vds [dict get $engine vds]

    # network
    set device [::finebias::volterra::device_at $table $circuit $vgs 0.0 $vds]
    set wiring [dict get $circuit probed_wiring]
    set params [dict create \
        cin     [dict get $circuit c_cin] \
        cgate   [expr {2.0 * ([dict get $device cgs] + [dict get $device cgd] + [dict get $device cgb] + [dict get $circuit gate_farads])}] \
        rg      [dict get $circuit rg] \
        rin     0.0 \
        rw      [dict get $circuit rw] \
        rwell   0.0 \
        cwell   [dict get $circuit c_well] \
        cbulk   [expr {max(0.0, [dict get $device cgb] + [dict get $device cdb] + [dict get $device csb] + [lindex $wiring 2 2])}] \
        rl      [dict get $circuit rl] \
        cdrain  [expr {max(0.0, [dict get $device cgd] + [dict get $device cdb] + [dict get $device cxdd] + [lindex $wiring 1 1])}]]

    # losses of the RF and LO ports, from the block's own impedances
    set ports [::finebias::probe::ports $folder [dict get $circuit f_rf1] [dict get $circuit f_lo]]
    dict set params rin [input_loss $params [dict get $ports rf] [dict get $circuit f_rf1]]
    dict set params rwell [well_loss $params [dict get $ports lo] [dict get $circuit f_lo]]

    # reference pin and bias
    set replica [::finebias::table::at $table $vgs 0.0 $vgs]
    dict set params iref0 [dict get $conditions params iref]
    dict set params vsg0 [::finebias::table::header $table mirror_vsg]
    dict set params nvt_ref [expr {1.0 / [::finebias::table::header $table mirror_gm_per_amp]}]
    dict set params vgs0 $vgs
    dict set params nvt_bias [expr {[dict get $replica id] / [dict get $replica K1_gm]}]
    dict set params ratio [dict get $sizes bias_ratio]

    # DC current and second order along the table's VBS axis at the bias
    foreach {index name} {0 id 2 K2_gm} {
        lassign [fit_curve [curve $table $circuit $vgs $vds $name] ::finebias::model::switched "$corner $name"] amplitude centre width
        dict set params [expr {$index == 0 ? "i0" : "a$index"}] $amplitude
        dict set params centre$index $centre
        dict set params width$index $width
    }

    # First and third order follow the engine over the LO levels: the
    # gain's growth sets the first-order shape, and the IIP3's fall the
    # third-order one, since IIP3 goes as the ratio of their harmonics.
    variable lo_levels
    set lo_dbm [dict get $conditions params lo_dbm]
    set reference [well_volts $params $lo_dbm [dict get $circuit f_lo]]
    set amplitudes {}
    set gains {}
    set intercepts {}
    foreach level $lo_levels {
        set other $circuit
        dict set other lo_volts [expr {sqrt(8 * [dict get $circuit source_ohms] * 1e-3 * pow(10, ($lo_dbm + $level) / 10.0))}]
        set figures [::finebias::volterra::pumped $table $other]
        lappend amplitudes [well_volts $params [expr {$lo_dbm + $level}] [dict get $circuit f_lo]]
        lappend gains [expr {[dict get $figures gain_db] - [dict get $engine gain_db]}]
        lappend intercepts [expr {[dict get $figures iip3_dbm] - [dict get $engine iip3_dbm]}]
    }
    lassign [fit_shape $reference $amplitudes $gains "$corner first order"] centre width
    dict set params a1 1.0
    dict set params centre1 $centre
    dict set params width1 $width
    set wanted {}
    foreach amplitude $amplitudes intercept $intercepts {
        set first [expr {20.0 * log10([lo_harmonic $amplitude $centre $width] / [lo_harmonic $reference $centre $width])}]
        lappend wanted [expr {$first - 2.0 * $intercept}]
    }
    lassign [fit_shape $reference $amplitudes $wanted "$corner third order"] centre width
    dict set params a3 1.0
    dict set params centre3 $centre
    dict set params width3 $width

    # sizes to the engine at the corner's own LO
    set raw [figures $params $conditions]
    dict set params a1 [expr {[dict get $params a1] * pow(10, ([dict get $engine gain_db] - [dict get $raw gain_db]) / 20.0)}]
    set scaled [figures $params $conditions]
    dict set params a3 [expr {[dict get $params a3] * pow(10, ([dict get $scaled iip3_dbm] - [dict get $engine iip3_dbm]) / 10.0)}]
    set engine_amps [dict get $engine cycle_means id]
    dict set params i0 [expr {[dict get $params i0] * $engine_amps / [dict get $raw pair_amps]}]
    set final [figures $params $conditions]

    foreach name $names {
        if {![dict exists $params $name] || ![string is double -strict [dict get $params $name]]} {
            error "model parameter $name was not found"
        }
    }
    return [dict create params $params engine $engine model $final]
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::finebias::model::write_params {path corner params words} {
    variable names
    set ordered [dict create]
    foreach name $names {
        dict set ordered $name [dict get $params $name]
    }
    ::finebias::params::write $path $corner $ordered $words 9
}

proc ::finebias::model::read_params {path} {
    variable names
    return [::finebias::params::read $path $names $names]
}

# The model card of every corner and model corner in one file.  Each
# parameter follows the kit's process switch and the deck's temperature
# between the corners': the network and bias are interpolated and the
# coefficients' curves blended, and the model stops outside the corners'
# temperatures.
proc ::finebias::model::card_text {root limits words} {
    variable names
    variable blended
    set sets [::finebias::limits::temperature_sets [list ::finebias::model::corner_params $root] $limits]
    set linear [lmap name $names {expr {$name in $blended ? [continue] : $name}}]
    lassign [::finebias::limits::interpolated_params $sets $linear $blended mixer_view] lines model
    lassign [::finebias::limits::temperature_range $sets] low high
    set lines [concat [list "* generated by $words"] $lines]
    lappend lines [format ".model mixer_view mixer temp_low=%g temp_high=%g" $low $high]
    foreach parameter $model {
        # the passives are the model's instance parameters, whose typical
        # values the card gives under names of their own
        regsub {^(rl|rg|rw|cin)=} $parameter {\1_typical=} parameter
        lappend lines "+ $parameter"
    }
    return [join $lines \n]\n
}

proc ::finebias::model::corner_params {root corner} {
    return [read_params [file join $root build views $corner.params]]
}
