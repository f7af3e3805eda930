# ============================================================================
# probe.tcl    small-signal probes of the extracted mixer
# ============================================================================

namespace eval ::finebias::probe {
    variable model_library sky130A/libs.tech/combined/sky130.lib.spice
    variable names         {gate drain bulk}
    variable closing       "finebias: probes complete"
}

# ----------------------------------------------------------------------------
# Probe files
# ----------------------------------------------------------------------------
# The twotone deck and the probe deck below write the same files: one
# impedance column a probe (the gate, drain and bulk voltages at the first
# RF tone for 1 A into each half's node, LO and RF off) and the static
# drain voltages.

proc ::finebias::probe::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

proc ::finebias::probe::rows {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such $what file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc ::finebias::probe::numbers {path values count} {
    if {![string is list $values] || [llength $values] != $count} {
        error "$path: the row has not $count numbers"
    }
    foreach value $values {
        if {![finite $value]} {
            error "$path: '$value' is not a finite number"
        }
    }
    return $values
}

# One impedance column, which must have been taken at the given frequency.
proc ::finebias::probe::column {path frequency} {
    set lines [rows $path probe]
    set header {frequency v(xdut.g) v(xdut.g) v(ifp) v(ifp) v(lop) v(lop)}
    if {[llength $lines] != 2 || [string tolower [join [lindex $lines 0] " "]] ne $header} {
        error "$path: not one row under the header '$header'"
    }
    set values [numbers $path [lindex $lines 1] 7]
    if {abs([lindex $values 0] - $frequency) > 1e-6 * $frequency} {
        error "$path: the probe ran at [lindex $values 0] Hz, not at $frequency Hz"
    }
    return [list [lrange $values 1 2] [lrange $values 3 4] [lrange $values 5 6]]
}

# One port impedance {real imaginary}, for 1 A into the port, which must
# have been taken at the given frequency.
proc ::finebias::probe::port {path frequency vector} {
    set lines [rows $path "port impedance"]
    set header [list frequency $vector $vector]
    if {[llength $lines] != 2 || [string tolower [join [lindex $lines 0] " "]] ne $header} {
        error "$path: not one row under the header '$header'"
    }
    set values [numbers $path [lindex $lines 1] 3]
    if {abs([lindex $values 0] - $frequency) > 1e-6 * $frequency} {
        error "$path: the port ran at [lindex $values 0] Hz, not at $frequency Hz"
    }
    return [lrange $values 1 2]
}

# The block's RF and differential LO impedances from a probe folder.
proc ::finebias::probe::ports {folder f_rf f_lo} {
    return [dict create \
        rf [port [file join $folder probe_port_rf.dat] $f_rf v(rf)] \
        lo [port [file join $folder probe_port_lo.dat] $f_lo v(lop,lon)]]
}

# Static drain voltage of the pair, the mean of IFP and IFN.  wrdata puts a
# first column of its own before them in an operating point's plot.
proc ::finebias::probe::drain_dc {path} {
    set lines [rows $path "operating point"]
    set header [string tolower [lindex $lines 0]]
    if {[llength $lines] != 2 || ![string is list $header] || [llength $header] != 3
            || [lrange $header 1 2] ne {v(ifp) v(ifn)}} {
        error "$path: not one row under a header ending in 'v(ifp) v(ifn)'"
    }
    set values [numbers $path [lindex $lines 1] 3]
    return [expr {0.5 * ([lindex $values 1] + [lindex $values 2])}]
}

# RL, RG, RW and CIN as the deck's own kit elements gave them at 1 MHz.
proc ::finebias::probe::passives {path} {
    set lines [rows $path passives]
    set header {frequency passive_rl passive_rg passive_rw passive_cin}
    if {[llength $lines] != 2 || [string tolower [join [lindex $lines 0] " "]] ne $header} {
        error "$path: not one row under the header '$header'"
    }
    set values [numbers $path [lindex $lines 1] 5]
    set found [dict create]
    foreach name {rl rg rw cin} value [lrange $values 1 end] {
        if {!($value > 0)} {
            error "$path: passive_$name is $value, not above 0"
        }
        dict set found $name $value
    }
    return $found
}

# The three columns, the static drain, the passives and the pair's gate
# rail of a folder that holds the probe files, with the netlist that they
# were taken on.
proc ::finebias::probe::read_folder {folder netlist frequency} {
    variable names
    return [dict create \
        columns [lmap name $names {column [file join $folder probe_$name.dat] $frequency}] \
        drain_dc [drain_dc [file join $folder probe_op.dat]] \
        passives [passives [file join $folder probe_passives.dat]] \
        rail_ohms [::finebias::reduce::pair_gate_ohms $netlist]]
}

# ----------------------------------------------------------------------------
# Engine circuit with the probes taken in
# ----------------------------------------------------------------------------

# The half circuit with RL, RG, RW and CIN as a deck's kit elements gave
# them.
proc ::finebias::probe::with_passives {circuit passives} {
    foreach {name key} {rl rl rg rg rw rw cin c_cin} {
        dict set circuit $key [dict get $passives $name]
    }
    return $circuit
}

# The passives are the deck's, which follow its resistor and capacitor
# corner where the table's stay typical.  The bias follows the measured
# static drain; the fit of the gate's series resistance and of the residual
# capacitance is made at that bias, and the odd LO products at each gate
# see half of the rail between the two gates.
proc ::finebias::probe::fitted {table circuit found} {
    set circuit [with_passives $circuit [dict get $found passives]]
    dict set circuit drain_dc [dict get $found drain_dc]
    set omega [expr {2 * acos(-1) * [dict get $circuit f_rf1]}]
    set probed [::finebias::volterra::probed $table $circuit [dict get $found columns] $omega]
    set circuit [::finebias::volterra::with_probe $circuit $probed]
    dict set circuit device_gate_ohms [expr {[dict get $found rail_ohms] / 2.0}]
    dict set circuit probed_wiring [dict get $probed wiring]
    return $circuit
}

# The committed design's half circuit at one corner, before any probe.
proc ::finebias::probe::design_circuit {root corner conditions {table_path ""}} {
    set sizes [::finebias::design::sizes [file join $root design mixer.tcl]]
    if {$table_path eq ""} {
        set table_path [::finebias::table::path $root [dict get $sizes pair_length] $corner]
    }
    set table [::finebias::table::read $table_path]
    set ranges [::finebias::design::ranges [file join $root design ranges.tcl]]
    set wells [::finebias::volterra::wells [file join $root build layout wells.spice]]
    return [list $table [::finebias::volterra::circuit $sizes $ranges $table $conditions $wells]]
}

# ----------------------------------------------------------------------------
# Probe deck
# ----------------------------------------------------------------------------

# The twotone deck's block, loads, wells and source networks with every
# source at zero, the probes, and the operating point.
proc ::finebias::probe::deck {root corner conditions netlist} {
    variable model_library
    variable closing
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it names the folder that holds sky130A"
    }
    set library [file join $::env(PDK_ROOT) $model_library]
    if {![file readable $library]} {
        error "no kit library $library"
    }
    foreach path [list $netlist [file join $root build emit params.spice] [file join $root build layout wells.spice]] {
        if {![file readable $path]} {
            error "$path: no such file (make build writes it)"
        }
    }
    set params [list vdd=[dict get $conditions vdd]]
    dict for {key value} [dict get $conditions params] { lappend params $key=$value }
    set lines [list "* generated by bin/finebias probe: small-signal probes at corner $corner" \
        ".lib $library [dict get $conditions process]" ".temp [dict get $conditions temp]" \
        ".param [join $params { }]" \
        ".include [file join $root build emit params.spice]" \
        ".include [file join $root build layout wells.spice]" \
        ".include [file join $root benches pw2dn.spice]" \
        ".include [file join $root benches passives.spice]" \
        ".include [file normalize $netlist]" \
        "xdut VDD VSS RF LOP LON IFP IFN IREF mixer" \
        "VSUPPLY VDD 0 {vdd}" "VGROUND VSS 0 0" "IREF IREF 0 {iref}" \
        "CIFP IFP 0 {c_if}" "CIFN IFN 0 {c_if}" \
        "XWELLP LOP VDD pw2dn_junction area={lop_well_area} perim={lop_well_perim}" \
        "XWELLN LON VDD pw2dn_junction area={lon_well_area} perim={lon_well_perim}" \
        "VLOP lop_source 0 0" "VLON lon_source 0 0" \
        "RLOP lop_source lop_couple 50" "RLON lon_source lon_couple 50" \
        "CLOP lop_couple LOP 100p" "CLON lon_couple LON 100p" \
        "VRF rf_source 0 0" "RRF rf_source rf_couple 50" "CRF rf_couple RF 100p" "RRFDC RF 0 1G" \
        "IPROBEG 0 xdut.g DC 0 AC 0" "IPROBEDP 0 IFP DC 0 AC 0" "IPROBEDN 0 IFN DC 0 AC 0" \
        "IPROBEBP 0 LOP DC 0 AC 0" "IPROBEBN 0 LON DC 0 AC 0" \
        "IPORTRF 0 RF DC 0 AC 0" "IPORTLOP 0 LOP DC 0 AC 0" "IPORTLON LON 0 DC 0 AC 0" \
        ".control" "set numdgt = 12" "set wr_singlescale" "set wr_vecnames"]
    set f_rf [dict get $conditions params f_rf]
    foreach {name sources magnitude} {gate {iprobeg} 2 drain {iprobedp iprobedn} 1 bulk {iprobebp iprobebn} 1} {
        foreach source $sources { lappend lines "alter $source acmag = $magnitude" }
        lappend lines "ac lin 1 $f_rf $f_rf" "wrdata probe_$name.dat v(xdut.g) v(ifp) v(lop)"
        foreach source $sources { lappend lines "alter $source acmag = 0" }
    }
    lappend lines "op" "wrdata probe_op.dat v(ifp) v(ifn)"
    lappend lines "ac lin 1 1e6 1e6" \
        "let passive_rl = 1 / real(-i(vpassrl))" "let passive_rg = 1 / real(-i(vpassrg))" \
        "let passive_rw = 1 / real(-i(vpassrw))" "let passive_cin = imag(-i(vpasscin)) / (2 * pi * 1e6)" \
        "wrdata probe_passives.dat passive_rl passive_rg passive_rw passive_cin"

    # port impedances as the ports testbench takes them
    foreach name {rrf rlop rlon} { lappend lines "alter $name = 1e15" }
    foreach name {cifp cifn} { lappend lines "alter $name = 1e-21" }
    lappend lines "alter iportrf acmag = 1" "ac lin 1 $f_rf $f_rf" "wrdata probe_port_rf.dat v(rf)" "alter iportrf acmag = 0"
    set f_lo [dict get $conditions params f_lo]
    lappend lines "alter iportlop acmag = 1" "alter iportlon acmag = 1" "ac lin 1 $f_lo $f_lo" \
        "wrdata probe_port_lo.dat v(lop,lon)"
    lappend lines "echo $closing" ".endc" ".end" ""
    return [join $lines \n]
}

# Run the probe deck on a netlist in its own folder and read what it wrote.
proc ::finebias::probe::run {root corner netlist folder {limits ""}} {
    variable closing
    set conditions [::finebias::limits::corner $corner $limits]
    set text [::finebias::extract::batch $folder [deck $root $corner $conditions $netlist] \
        {probe_gate.dat probe_drain.dat probe_bulk.dat probe_op.dat probe_passives.dat probe_port_rf.dat probe_port_lo.dat} \
        $corner $closing "the probes"]
    return [read_folder $folder $netlist [dict get $conditions params f_rf]]
}

# Probe fit and pumped prediction of the committed design at one corner on
# a netlist, at the twotone deck's lower RF level.
proc ::finebias::probe::predict {root corner netlist folder} {
    set conditions [dict merge [dict create corner $corner] [::finebias::limits::corner $corner]]
    lassign [design_circuit $root $corner $conditions] table circuit
    set circuit [fitted $table $circuit [run $root $corner $netlist $folder]]
    set predicted [::finebias::volterra::pumped $table $circuit]
    return [dict create circuit $circuit predicted $predicted]
}

proc ::finebias::probe::summary {corner result} {
    set circuit [dict get $result circuit]
    set predicted [dict get $result predicted]
    return [format "probe %s: RL %.1f ohm, RG %.0f ohm, RW %.1f ohm, CIN %.4f pF, gate series %.2f ohm, gate rail %.2f ohm, rail capacitance %.2f fF, static drain %.4f V, gain %.3f dB, IM3 %.3f dBm, IIP3 %.3f dBm" \
        $corner [dict get $circuit rl] [dict get $circuit rg] [dict get $circuit rw] [expr {1e12 * [dict get $circuit c_cin]}] \
        [dict get $circuit gate_ohms] [expr {2.0 * [dict get $circuit device_gate_ohms]}] \
        [expr {1e15 * [dict get $circuit gate_farads]}] [dict get $circuit drain_dc] \
        [dict get $predicted gain_db] [dict get $predicted im3_dbm] [dict get $predicted iip3_dbm]]
}
