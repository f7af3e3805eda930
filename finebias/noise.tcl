# ============================================================================
# noise.tcl    transient noise sources of the extracted mixer
# ============================================================================

source [file join [file dirname [file normalize [info script]]] passives.tcl]

namespace eval ::finebias::noise {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable library   sky130A/libs.tech/combined/sky130.lib.spice
    variable closing   "finebias: densities complete"
    variable phases    16      ;# frozen LO phases, 9 distinct well voltages
    variable guard     1.25    ;# outermost frozen well voltage, in LO amplitudes
    variable boltzmann 1.380649e-23
    variable group_size 24      ;# channels a file source, whose lines hold 512 characters
    variable plan_keys {
        noise_periods noise_points noise_band_low noise_band_high
        noise_source_ohms noise_source_kelvin noise_tone_dbm
        noise_tone_rf1 noise_tone_rf2 noise_tone_image1 noise_tone_image2
    }
}

# ----------------------------------------------------------------------------
# Record and comb
# ----------------------------------------------------------------------------

# The .param lines of benches/noise_plan.spice as a dict.  The testbenches
# include the same file.
proc ::finebias::noise::plan {{path ""}} {
    variable root
    variable plan_keys
    if {$path eq ""} {
        set path [file join $root benches noise_plan.spice]
    }
    if {![file readable $path]} {
        error "$path: no such plan file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set plan [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {![regexp {^\.param\s+(\w+)\s*=\s*(\S+)$} $line -> key value]
                || ![string is double -strict $value] || abs($value) == Inf || [dict exists $plan $key]} {
            error "$path line $number: cannot read '$line'"
        }
        dict set plan $key $value
    }
    foreach key $plan_keys {
        if {![dict exists $plan $key]} {
            error "$path: no $key"
        }
        if {$key ne "noise_tone_dbm" && !([dict get $plan $key] > 0)} {
            error "$path: $key is [dict get $plan $key], not above 0"
        }
    }
    if {!([dict get $plan noise_band_low] < [dict get $plan noise_band_high])} {
        error "$path: the band ends below its start"
    }
    return $plan
}

# Frequency points of the IF band on the grid of one record.
proc ::finebias::noise::band_points {plan f_if} {
    set spacing [expr {$f_if / [dict get $plan noise_periods]}]
    set low [dict get $plan noise_band_low]
    set high [dict get $plan noise_band_high]
    foreach edge [list $low $high] {
        if {abs($edge / $spacing - round($edge / $spacing)) > 1e-6} {
            error [format "band edge %g Hz is not on the %g Hz grid of the record" $edge $spacing]
        }
    }
    return [expr {round(($high - $low) / $spacing) + 1}]
}

# ----------------------------------------------------------------------------
# Noisy elements of the netlist
# ----------------------------------------------------------------------------

# The reduced netlist as its ports, the conductance of its wiring and its
# kit elements.  A kit element is a capacitor, which is noiseless; a
# resistor; a device; a pumped device, whose bulk is a well that the LO
# drives; or a dummy, whose gate, drain and source lie on one net, so its
# channel is either shorted or held off.
proc ::finebias::noise::elements {path} {
    set netlist [::finebias::reduce::read_netlist $path]
    set elements {}
    foreach line [dict get $netlist devices] {
        lassign [::finebias::reduce::device $line] name nodes model params
        set name [string tolower $name]
        switch -glob -- $model {
            sky130_fd_pr__cap_* {
                set kind capacitor
            }
            sky130_fd_pr__res_* {
                if {[llength $nodes] < 2} {
                    error "$path: resistor $name has [llength $nodes] terminals"
                }
                set kind resistor
            }
            sky130_fd_pr__nfet_* - sky130_fd_pr__pfet_* {
                if {[llength $nodes] != 4} {
                    error "$path: device $name has [llength $nodes] terminals, not 4"
                }
                lassign [lmap node $nodes {::finebias::reduce::net_of $node}] drain gate source bulk
                if {$drain eq $gate && $gate eq $source} {
                    set kind dummy
                } elseif {[string toupper $bulk] in {LOP LON}} {
                    set kind pumped
                } else {
                    set kind device
                }
            }
            default {
                error "$path: $name is a $model, whose noise is not known"
            }
        }
        lappend elements [dict create name $name kind $kind nodes $nodes model $model params $params]
    }
    return [dict create ports [lrange [dict get $netlist header] 2 end] \
        conductance [dict get $netlist conductance] elements $elements]
}

proc ::finebias::noise::sized {elements} {
    return [lmap element $elements {
        if {[dict get $element kind] ni {resistor device pumped}} { continue }
        set element
    }]
}

# Parameter names of the densities that the netlist's elements need: a
# resistor's density, a device's white part and its excess in the IF band,
# and both of a pumped device at each frozen well voltage.
proc ::finebias::noise::names {elements} {
    set names {covered well_volts}
    foreach element [sized $elements] {
        set name [dict get $element name]
        switch -- [dict get $element kind] {
            resistor { lappend names $name }
            device   { lappend names $name ${name}_f }
            pumped {
                for {set k 0} {$k < [llength [well_points 1.0]]} {incr k} {
                    lappend names ${name}_v$k ${name}_s$k ${name}_f$k
                }
            }
        }
    }
    return $names
}

# ----------------------------------------------------------------------------
# Densities at the corner
# ----------------------------------------------------------------------------

# DC voltage of each net while the densities are taken: the gates and the
# replica at the engine's vgs, the drains at their mean under the LO, the
# reference pin one mirror VSG below the supply, the wells and the RF pin
# at ground.
proc ::finebias::noise::net_volts {bias net} {
    switch -- [string toupper $net] {
        VDD                  { return [dict get $bias vdd] }
        VSS - LOP - LON - RF { return 0.0 }
        G - VB               { return [dict get $bias vgs] }
        IFP - IFN            { return [dict get $bias vds] }
        IREF                 { return [expr {[dict get $bias vdd] - [dict get $bias vsg]}] }
    }
    error "no bias is known for net $net"
}

# Frozen well voltages of a pumped device in rising order: the distinct
# voltages of the LO phases and a guard point beyond each peak.
proc ::finebias::noise::well_points {amplitude} {
    variable phases
    variable guard
    set pi [expr {acos(-1.0)}]
    set points [list [expr {-$guard * $amplitude}]]
    for {set k [expr {$phases / 2}]} {$k >= 0} {incr k -1} {
        lappend points [expr {$amplitude * cos(2 * $pi * $k / $phases)}]
    }
    lappend points [expr {$guard * $amplitude}]
    return $points
}

# Each sized element alone, its terminals held at the bias of their nets,
# with the short-circuit noise current of its first terminal sensed through
# a 1 ohm transresistance, in the IF band (density_NAME.dat) and in the RF
# band above the LO (white_NAME.dat).  A pumped device is run at every
# frozen well voltage, appended to the same files.
proc ::finebias::noise::density_deck {conditions bias elements plan} {
    variable library
    variable closing
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it names the folder that holds sky130A"
    }
    set path [file join $::env(PDK_ROOT) $library]
    if {![file readable $path]} {
        error "no kit library $path"
    }
    set f_lo [dict get $conditions params f_lo]
    set f_if [expr {[dict get $conditions params f_rf] - $f_lo}]
    set low [dict get $plan noise_band_low]
    set high [dict get $plan noise_band_high]
    set points [band_points $plan $f_if]
    set bands [list density "lin $points $low $high" \
        white [format "lin %d %.10g %.10g" $points [expr {$f_lo + $low}] [expr {$f_lo + $high}]]]

    set lines [list "* generated by bin/finebias noise: each element's noise alone at corner [dict get $conditions corner]" \
        ".lib $path [dict get $conditions process]" ".temp [dict get $conditions temp]" \
        "VNOISEIN noise_in 0 DC 0 AC 1" "RNOISEIN noise_in 0 1 noisy=0"]
    set control [list ".control" "set numdgt = 12" "set appendwrite"]
    foreach element [sized $elements] {
        set name [dict get $element name]
        set terminals {}
        set index 0
        foreach node [dict get $element nodes] {
            incr index
            lappend terminals ${name}_$index
            lappend lines "V${name}_$index ${name}_$index 0 DC [net_volts $bias [::finebias::reduce::net_of $node]]"
        }
        lappend lines "X$name $terminals [dict get $element model] [dict get $element params]" \
            "H$name ${name}_out 0 V${name}_1 1"
        set measure {}
        foreach {file sweep} $bands {
            lappend measure "noise v(${name}_out) vnoisein $sweep" "setplot previous" \
                "wrdata ${file}_$name.dat onoise_spectrum"
        }
        if {[dict get $element kind] eq "pumped"} {
            foreach volts [well_points [dict get $bias well]] {
                lappend control [format "alter v%s_4 dc = %.9g" $name $volts] {*}$measure
            }
        } else {
            lappend control {*}$measure
        }
    }
    return [join [concat $lines $control [list "echo $closing" ".endc" ".end" ""]] \n]
}

# Band mean of the squared densities in each run of one file, as a list.
proc ::finebias::noise::run_means {path points runs} {
    if {![file readable $path]} {
        error "$path: no such density file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != $points * $runs} {
        error "$path: [llength $lines] rows, not $runs runs of $points"
    }
    set means {}
    set sum 0.0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields frequency density
        if {[llength $fields] != 2 || ![string is double -strict $density] || !($density > 0) || $density == Inf} {
            error "$path line $number: cannot read '$line'"
        }
        set sum [expr {$sum + $density * $density}]
        if {$number % $points == 0} {
            lappend means [expr {$sum / $points}]
            set sum 0.0
        }
    }
    return $means
}

# Short-circuit noise current density of every sized element in A^2/Hz,
# as the parameters of one corner.  A resistor's is its mean over the IF
# band.  A device's is split into a white part, its mean in the RF band,
# and the excess of the IF band over it (flicker noise), which must not
# fold down from the LO harmonics as white noise does.
proc ::finebias::noise::densities {folder conditions bias elements plan} {
    variable closing
    set f_if [expr {[dict get $conditions params f_rf] - [dict get $conditions params f_lo]}]
    set points [band_points $plan $f_if]
    set outputs {}
    foreach element [sized $elements] {
        lappend outputs density_[dict get $element name].dat white_[dict get $element name].dat
    }
    ::finebias::extract::batch $folder [density_deck $conditions $bias $elements $plan] $outputs \
        [dict get $conditions corner] $closing "the densities"

    set params [dict create covered 1 well_volts [dict get $bias well]]
    foreach element [sized $elements] {
        set name [dict get $element name]
        set volts [expr {[dict get $element kind] eq "pumped" ? [well_points [dict get $bias well]] : {{}}}]
        set band [run_means [file join $folder density_$name.dat] $points [llength $volts]]
        set white [run_means [file join $folder white_$name.dat] $points [llength $volts]]
        switch -- [dict get $element kind] {
            resistor {
                dict set params $name [lindex $band 0]
            }
            device {
                dict set params $name [lindex $white 0]
                dict set params ${name}_f [expr {max(0.0, [lindex $band 0] - [lindex $white 0])}]
            }
            pumped {
                set k 0
                foreach v $volts s $white total $band {
                    dict set params ${name}_v$k $v
                    dict set params ${name}_s$k $s
                    dict set params ${name}_f$k [expr {max(0.0, $total - $s)}]
                    incr k
                }
            }
        }
    }
    return $params
}

# The densities of the committed design at one corner on a netlist.  The
# bias comes from the pumped engine on the probed wiring, as for the
# behavioural model.
proc ::finebias::noise::fit {root corner netlist folder {table_path ""}} {
    set conditions [dict merge [dict create corner $corner] [::finebias::limits::corner $corner]]
    lassign [::finebias::probe::design_circuit $root $corner $conditions $table_path] table circuit
    set circuit [::finebias::probe::fitted $table $circuit \
        [::finebias::probe::run $root $corner $netlist [file join $folder probe]]]
    set engine [::finebias::volterra::pumped $table $circuit]
    set bias [dict create vdd [dict get $conditions vdd] vgs [dict get $engine vgs] vds [dict get $engine vds] \
        vsg [::finebias::table::header $table mirror_vsg] well [dict get $engine bulk_lo_volts]]
    set parts [elements $netlist]
    set params [densities [file join $folder densities] $conditions $bias [dict get $parts elements] [plan]]
    return [dict create params $params bias $bias]
}

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

proc ::finebias::noise::write_params {path corner params words} {
    ::finebias::params::write $path $corner $params $words 12
}

proc ::finebias::noise::read_params {path} {
    return [::finebias::params::read $path {covered well_volts}]
}

proc ::finebias::noise::corner_params {root corner} {
    return [read_params [file join $root build noise $corner.params]]
}

# ----------------------------------------------------------------------------
# Sources of the testbenches
# ----------------------------------------------------------------------------

# A node of the block as the testbench sees it.  The testbench places the
# block as xdut with each port on a node of the port's own name.
proc ::finebias::noise::deck_node {ports node} {
    if {[lsearch -exact -nocase $ports $node] >= 0} {
        return $node
    }
    return xdut.$node
}

# Lower Cholesky factor of a symmetric positive definite matrix, a list of
# rows.
proc ::finebias::noise::cholesky {matrix} {
    set size [llength $matrix]
    set factor [lrepeat $size [lrepeat $size 0.0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $i} {incr j} {
            set sum [lindex $matrix $i $j]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $factor $i $k] * [lindex $factor $j $k]}]
            }
            if {$i == $j} {
                if {!($sum > 0)} {
                    error "the conductance matrix is not positive definite at row $i"
                }
                lset factor $i $i [expr {sqrt($sum)}]
            } else {
                lset factor $i $j [expr {$sum / [lindex $factor $j $j]}]
            }
        }
    }
    return $factor
}

# The wiring's resistors as connected networks, each a dict of its
# reference node (a port where it has one), its other nodes, and the lower
# Cholesky factor of its conductance matrix with the reference grounded.
proc ::finebias::noise::networks {ports conductance} {
    set seen [dict create]
    set found {}
    foreach start [lsort [dict keys $conductance]] {
        if {[dict exists $seen $start]} { continue }
        set members [list $start]
        dict set seen $start 1
        for {set i 0} {$i < [llength $members]} {incr i} {
            foreach other [dict keys [dict get $conductance [lindex $members $i]]] {
                if {![dict exists $seen $other]} {
                    dict set seen $other 1
                    lappend members $other
                }
            }
        }
        set members [lsort $members]
        set reference [lindex $members 0]
        foreach node $members {
            if {[lsearch -exact -nocase $ports $node] >= 0} {
                set reference $node
                break
            }
        }
        set others [lsearch -all -inline -not -exact $members $reference]
        set matrix {}
        foreach a $others {
            set row {}
            foreach b $others {
                if {$a eq $b} {
                    set value 0.0
                    foreach conductance_ab [dict values [dict get $conductance $a]] {
                        set value [expr {$value + $conductance_ab}]
                    }
                } elseif {[dict exists $conductance $a $b]} {
                    set value [expr {-[dict get $conductance $a $b]}]
                } else {
                    set value 0.0
                }
                lappend row $value
            }
            lappend matrix $row
        }
        lappend found [dict create reference $reference nodes $others factor [cholesky $matrix]]
    }
    return $found
}

# Index of each process and band in the order of the sets, as sets of
# one value named table.
proc ::finebias::noise::table_indices {sets} {
    set found [dict create]
    set index 0
    dict for {process bands} $sets {
        foreach band [dict keys $bands] {
            dict set found $process $band [dict create table $index]
            incr index
        }
    }
    return $found
}

# The include that places a source beside every noisy element of the
# netlist, with each density chosen for the deck's corner from the
# parameter files of every corner.  The deck defines noise_step, the
# sample interval, noise_stop, the end of its transient, and f_lo.
proc ::finebias::noise::sources_text {root netlist limits words} {
    variable boltzmann
    variable group_size
    set parts [elements $netlist]
    set ports [dict get $parts ports]
    set elements [dict get $parts elements]
    set names [names $elements]
    set sets [::finebias::limits::corner_sets [list ::finebias::noise::corner_params $root] $limits]
    dict for {process bands} $sets {
        dict for {band params} $bands {
            if {[lsort [dict keys $params]] ne [lsort $names]} {
                error "the densities of process $process in the $band band are not those of [file tail $netlist]; rerun make noise"
            }
        }
    }

    set lines [list "* generated by $words" \
        "* Each unit source carries a one-sided density of 1 /Hz well below its sample rate." \
        ".param noise_block = 1" \
        {*}[::finebias::limits::corner_params $sets [lsearch -all -inline -regexp -not $names {_[vsf][0-9]+$}] noise -1] \
        {*}[::finebias::limits::corner_params [table_indices $sets] table noise -1] \
        ".param noise_unit_sigma = \{noise_block/sqrt(2*noise_step)\}" \
        ".param noise_kt4 = \{[format %.7g [expr {4 * $boltzmann}]]*(temper+273.15)\}" \
        ".param noise_slow_step = \{noise_step*floor(1/(f_lo*noise_step) + 0.5)\}" \
        ".param noise_slow_sigma = \{noise_block/sqrt(2*noise_slow_step)\}" \
        ".param noise_source_sigma = \{1/sqrt(2*noise_step)\}" \
        {*}[lmap name {noise_step noise_stop noise_unit_sigma noise_slow_step noise_slow_sigma noise_source_sigma} {
            format ".csparam %s = \{%s\}" $name $name
        }] \
        "VNOISEFOLD noise_fold 0 DC 0" \
        "* A corner that no parameter file covers fails here on the square root of -1." \
        "RNOISECOVERED noise_fold 0 \{1/sqrt(noise_covered)\} noisy=0"]
    set unit 0
    set units {}
    set slow {}
    set scales [dict create]

    # wiring, as correlated currents with the covariance 4kT G
    set index 0
    foreach network [networks $ports [dict get $parts conductance]] {
        incr index
        set reference [deck_node $ports [dict get $network reference]]
        set nodes [lmap node [dict get $network nodes] {deck_node $ports $node}]
        set factor [dict get $network factor]
        lappend lines "* wiring network $index, reference $reference"
        for {set column 0} {$column < [llength $nodes]} {incr column} {
            lappend units [incr unit]
            dict set scales $unit "sqrt(noise_kt4)"
            for {set row $column} {$row < [llength $nodes]} {incr row} {
                if {[lindex $factor $row $column] == 0.0} { continue }
                lappend lines [format "GNW%d_%d %s %s noise_unit%d 0 %.10g" \
                    $unit $row $reference [lindex $nodes $row] $unit [lindex $factor $row $column]]
            }
        }
    }

    # Kit elements.  A device's white part and its excess follow its well
    # if it is pumped.  The excess is held for the whole number of sample
    # intervals nearest one LO period, which puts a null of its spectrum on
    # every LO harmonic, so it cannot fold down to the IF.  With noise_fold
    # at 1 V the excess is folded as white noise instead, as a frozen-phase
    # average of .noise folds it.
    set last [expr {[llength [well_points 1.0]] - 1}]
    foreach element $elements {
        set name [dict get $element name]
        set nodes [lmap node [dict get $element nodes] {deck_node $ports $node}]
        set kind [dict get $element kind]
        if {$kind in {capacitor dummy}} {
            lappend lines "* $name: $kind, no source"
            continue
        }
        lappend units [incr unit]
        # A resistor's density is 4kT/R of the kit's own resistance at the
        # deck's corner, so it follows the resistor corner, which the
        # densities of the parameter files, taken at typical passives, do not.
        if {$kind eq "resistor"} {
            dict set scales $unit "sqrt(noise_kt4/([::finebias::passives::element_expression \
                [dict get $element model] [dict get $element params]]))"
            lappend lines "GN$name [lindex $nodes 0] [lindex $nodes 1] noise_unit$unit 0 1"
            continue
        }
        lappend slow [incr unit]
        lassign $nodes drain gate source bulk
        if {$kind eq "device"} {
            lappend lines ".param noise_${name}_w = \{sqrt(noise_$name)\}" \
                ".param noise_${name}_i = \{sqrt(noise_$name + noise_${name}_f)\}" \
                ".param noise_${name}_e = \{sqrt(noise_${name}_f)\}"
            set white "\{noise_${name}_w\}"
            set folded "\{noise_${name}_i\}"
            set excess "\{noise_${name}_e\}"
        } else {
            # ngspice takes only literal points in a pwl, so the tables of
            # every corner stand end to end in one pwl, each shifted by 2 V
            # times the corner's index, and the well voltage, held within
            # 0.5 V, is shifted by the deck's own.
            set well "min(max(v($bulk,$source), -0.5), 0.5) + 2 * \{noise_table\}"
            foreach part {w i e} variable {white folded excess} {
                set table {}
                set index 0
                dict for {process bands} $sets {
                    dict for {band params} $bands {
                        set points {}
                        for {set k 0} {$k <= $last} {incr k} {
                            set s [dict get $params ${name}_s$k]
                            set f [dict get $params ${name}_f$k]
                            set a [expr {$part eq "w" ? sqrt($s) : $part eq "i" ? sqrt($s + $f) : sqrt($f)}]
                            lappend points [dict get $params ${name}_v$k] $a
                        }
                        if {!(abs([lindex $points 0]) < 0.5 && abs([lindex $points end-1]) < 0.5)} {
                            error "the frozen well voltages of $name at process $process, $band band, reach beyond 0.5 V"
                        }
                        set points [concat [list -0.5 [lindex $points 1]] $points [list 0.5 [lindex $points end]]]
                        foreach {v a} $points {
                            lappend table [format "%.9g, %.9g" [expr {$v + 2.0 * $index}] $a]
                        }
                        incr index
                    }
                }
                set $variable "pwl($well,\n+ [join $table ",\n+ "])"
            }
        }
        lappend lines "BN$name $drain $source I = ((1 - v(noise_fold)) * $white + v(noise_fold) * $folded) * v(noise_unit[expr {$unit - 1}]) + (1 - v(noise_fold)) * $excess * v(noise_unit$unit)"
    }

    # Every unit is a current into a resistor, whose value can follow
    # temper where a controlled source's gain cannot.  The currents come
    # from files of samples, which the control block below writes into the
    # run folder from ngspice's own generator, so they repeat under the
    # deck's seed.  Each sample is held for its interval, so every time
    # step sees one sample, as it sees the tones of a testbench.  The row
    # at time zero is zero, because a file source gives the operating point
    # a value from its rows.  Unit 0 is left for the testbench's own source.
    lappend lines "* unit sources"
    set control [list ".control" "* samples of the unit sources, before the run" "setplot new" \
        "let noise_fast = vector(floor(noise_stop/noise_step) + 2) * noise_step" \
        "let noise_slow = vector(floor(noise_stop/noise_slow_step) + 2) * noise_slow_step" \
        "set wr_singlescale" "unset wr_vecnames" "set numdgt = 7"]
    set group 0
    foreach {kind members} [list fast [concat 0 $units] slow $slow] {
        for {set first 0} {$first < [llength $members]} {incr first $group_size} {
            set chunk [lrange $members $first [expr {$first + $group_size - 1}]]
            incr group
            set zeros [lrepeat [llength $chunk] 0]
            set ones [lrepeat [llength $chunk] 1]
            lappend lines "ANOISE$group %i \[[join [lmap unit $chunk {format noise_unit%d $unit}] " "]\] noise_file$group" \
                ".model noise_file$group filesource (file=\"noise_units$group.txt\" amploffset=\[$zeros\] amplscale=\[$ones\] timeoffset=0 timescale=1 timerelative=false amplstep=true)"
            lappend control "setscale noise_$kind"
            foreach unit $chunk {
                set sigma [expr {$unit == 0 ? "noise_source_sigma" : $kind eq "slow" ? "noise_slow_sigma" : "noise_unit_sigma"}]
                lappend control "let noise_sample$unit = (noise_$kind gt 0) * $sigma * sgauss(noise_$kind)"
            }
            lappend control "wrdata noise_units$group.txt [lmap unit $chunk {format noise_sample%d $unit}]"
        }
    }
    foreach unit [concat 0 $units $slow] {
        set scale [expr {[dict exists $scales $unit] ? "\{[dict get $scales $unit]\}" : 1}]
        lappend lines "RNU$unit noise_unit$unit 0 $scale noisy=0"
    }
    lappend lines {*}$control ".endc"
    return [join $lines \n]\n
}
