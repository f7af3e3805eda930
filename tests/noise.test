# ============================================================================
# noise.test    noise sources, periodograms and the DSB noise figure
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {design limits reduce params noise} {
    source [file join $::project finebias $part.tcl]
}
source [file join $::project benches noise_lib.tcl]

set folder [scratch noise]
set ladder [file join $::cases noise_ladder.spice]
set plan [::finebias::noise::plan]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a deck in its own folder with one ngspice thread; the log must hold
# no error.
proc run_deck {name text} {
    set run [file join $::folder $name]
    file delete -force $run
    write_text [file join $run deck.sp] $text
    lassign [run_program sh -c "cd '$run' && ngspice -b deck.sp"] status log
    write_text [file join $run log.txt] $log
    if {$status || [regexp -line -nocase {^.*\merror\M.*$} $log line]} {
        error "ngspice failed on $name: [string range $log 0 800]"
    }
    return $run
}

# A project root holding one parameter file a corner, each from the
# command prefix values applied to the corner's name.
proc params_root {name values} {
    set root [file join $::folder $name]
    foreach corner [::finebias::limits::corners] {
        ::finebias::noise::write_params [file join $root build noise $corner.params] $corner \
            [{*}$values $corner] noise.test
    }
    return $root
}

proc plain_params {corner} {
    return {covered 1 well_volts 0.3}
}

# Gaussian samples of a seeded generator, by Box and Muller.
proc gaussian {} {
    set u [expr {max(rand(), 1e-300)}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

# A record of white noise of the given one-sided density, with tones
# {frequency amplitude} added, in the form wrdata writes.
proc white_record {path density points step {tones {}}} {
    expr {srand(11)}
    set sigma [expr {sqrt($density / (2.0 * $step))}]
    set channel [open $path w]
    puts $channel " time                v(ifp)              v(ifn)"
    for {set k 0} {$k < $points} {incr k} {
        set time [expr {$k * $step}]
        set value [expr {$sigma * [gaussian]}]
        foreach tone $tones {
            lassign $tone frequency amplitude
            set value [expr {$value + $amplitude * cos(2.0 * acos(-1) * $frequency * $time)}]
        }
        puts $channel [format " %.12e  %.12e  %.12e" $time $value 0.0]
    }
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Sources of a netlist's wiring against a hand calculation and .noise
# ----------------------------------------------------------------------------
# The ladder's sources in a short deck on a coarse grid: its node A is
# R1 = 1 kohm to ground, its node B a mesh of R2 to R6.  Eight records of
# 4 us, 1 pF on each node.
set root [params_root wiring plain_params]
set include [write_text [file join $folder wiring sources.spice] \
    [::finebias::noise::sources_text $root $ladder "" noise.test]]

proc wiring_deck {block} {
    return [join [list "* wiring sources" ".option seed=1" \
        ".param sw_vth0_sky130_fd_pr__nfet_01v8 = 0" ".param f_lo = 1.39e9" \
        ".param noise_step = [expr {4e-6 / 4096}]" ".param noise_stop = 32.2e-6" \
        ".include $::include" ".param noise_block = $block" ".include $::ladder" \
        "xdut A B VSS ladder" "VGROUND VSS 0 0" "CA A 0 1p" "CB B 0 1p" \
        "VNOISEIN noise_in 0 DC 0 AC 1" "RNOISEIN noise_in 0 1 noisy=0" \
        ".options chgtol=1e-12" \
        ".control" "set numdgt = 12" "set wr_singlescale" \
        "noise v(a) vnoisein lin 33 6e6 14e6" "setplot previous" "wrdata noise_a.dat onoise_spectrum" \
        "noise v(b) vnoisein lin 33 6e6 14e6" "setplot previous" "wrdata noise_b.dat onoise_spectrum" \
        "save v(a) v(b)" "tran [expr {4e-6 / 4096}] 32.2e-6 0 [expr {4e-6 / 4096}]" \
        "let lin-tstart = 0.2e-6" "let lin-tstop = 0.2e-6 + 32767 * [expr {4e-6 / 4096}]" \
        "let lin-tstep = [expr {4e-6 / 4096}]" "linearize v(a) v(b)" \
        "set wr_vecnames" "wrdata record.dat v(a) v(b)" ".endc" ".end" ""] \n]
}

proc record_density {run column} {
    set record [::noise::read_record [file join $run record.dat] {v(a) v(b)}]
    set step [::noise::interval [dict get $record time]]
    set segments [::noise::segments [dict get $record $column] $step 4e-6]
    set densities [::noise::periodogram $segments $step 6e6 14e6]
    return [list [::noise::band_mean $densities $step 4096] [::noise::spread_db [expr {[dict size $densities] * [llength $segments]}]]]
}

set wiring_runs [dict create]
foreach {name block} {single 1 twice 1.41421356237 again 1} {
    if {[catch {run_deck wiring_$name [wiring_deck $block]} run]} {
        dict set wiring_runs $name {}
        set wiring_error $run
    } else {
        dict set wiring_runs $name $run
    }
}

test noise-1 {a resistor's source gives the density of .noise and of a hand calculation, within three spreads of eight records} -body {
    set run [dict get $wiring_runs single]
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set hand 0.0
    for {set k 0} {$k <= 32} {incr k} {
        set f [expr {6e6 + $k * 250e3}]
        set hand [expr {$hand + $kt4 * 1000.0 / (1.0 + (2 * acos(-1) * $f * 1000.0 * 1e-12) ** 2) / 33.0}]
    }
    set spice [::noise::noise_mean [file join $run noise_a.dat] 33 1]
    lassign [record_density $run v(a)] record spread
    set error [expr {10.0 * log10($record / $spice)}]
    puts [format "noise-1: hand %.5g, .noise %.5g, record %.5g V^2/Hz (%+.3f dB, spread %.3f dB)" $hand $spice $record $error $spread]
    list [expr {abs($spice / $hand - 1) < 1e-3}] [expr {abs($error) < 3 * $spread}]
} -result {1 1}

test noise-2 {a mesh of resistors, its sources correlated through one factor, gives the density of .noise within three spreads} -body {
    set run [dict get $wiring_runs single]
    set spice [::noise::noise_mean [file join $run noise_b.dat] 33 1]
    lassign [record_density $run v(b)] record spread
    set error [expr {10.0 * log10($record / $spice)}]
    puts [format "noise-2: .noise %.5g, record %.5g V^2/Hz (%+.3f dB, spread %.3f dB)" $spice $record $error $spread]
    expr {abs($error) < 3 * $spread}
} -result 1

test noise-3 {a source sized at twice the density reads 3 dB higher on the same samples} -body {
    lassign [record_density [dict get $wiring_runs single] v(a)] single
    lassign [record_density [dict get $wiring_runs twice] v(a)] twice
    format %.3f [expr {10.0 * log10($twice / $single)}]
} -result 3.010

test noise-4 {two runs of one deck write the same samples and the same record} -body {
    set first [dict get $wiring_runs single]
    set second [dict get $wiring_runs again]
    set same {}
    foreach name [concat record.dat [lsort [lmap path [glob -directory $first noise_units*.txt] {file tail $path}]]] {
        lappend same [expr {[read_text [file join $first $name]] eq [read_text [file join $second $name]]}]
    }
    list [llength $same] [lsort -unique $same]
} -result {2 1}

# ----------------------------------------------------------------------------
# Network factors and parameter files
# ----------------------------------------------------------------------------

test noise-5 {the factor of the ladder's network gives back its conductance matrix, with a port as the reference} -body {
    set parts [::finebias::noise::elements $ladder]
    set found {}
    foreach network [::finebias::noise::networks [dict get $parts ports] [dict get $parts conductance]] {
        set nodes [dict get $network nodes]
        set factor [dict get $network factor]
        set worst 0.0
        foreach a $nodes i [lsearch -all $nodes *] {
            foreach b $nodes j [lsearch -all $nodes *] {
                set product 0.0
                for {set k 0} {$k < [llength $nodes]} {incr k} {
                    set product [expr {$product + [lindex $factor $i $k] * [lindex $factor $j $k]}]
                }
                set wanted 0.0
                if {$a eq $b} {
                    foreach value [dict values [dict get $parts conductance $a]] { set wanted [expr {$wanted + $value}] }
                } elseif {[dict exists $parts conductance $a $b]} {
                    set wanted [expr {-[dict get $parts conductance $a $b]}]
                }
                set worst [expr {max($worst, abs($product - $wanted))}]
            }
        }
        lappend found [dict get $network reference] [llength $nodes] [expr {$worst < 1e-15}]
    }
    set found
} -result {A 4 1}

test noise-6 {a matrix that is not positive definite fails} -body {
    list [catch {::finebias::noise::cholesky {{1.0 2.0} {2.0 1.0}}} message] $message
} -result {1 {the conductance matrix is not positive definite at row 1}}

test noise-7 {the elements of a netlist by kind, and a model of unknown noise fails} -body {
    set path [write_text [file join $folder kinds.spice] [join {
        ".subckt kinds IFP LOP VSS G VDD"
        "X1 IFP G VSS LOP sky130_fd_pr__nfet_01v8 w=1 l=0.35"
        "X2 VDD G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35"
        "X3 VSS VSS__label1xt2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35"
        "X4 IFP VDD VSS sky130_fd_pr__res_high_po_0p35 l=2"
        "X5 G VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5"
        ".ends" ""} \n]]
    set kinds [lmap element [dict get [::finebias::noise::elements $path] elements] {
        list [dict get $element name] [dict get $element kind]
    }]
    set other [write_text [file join $folder other.spice] ".subckt other A B\nX1 A B nokit_diode\n.ends\n"]
    list $kinds [catch {::finebias::noise::elements $other} message] [string map [list $other PATH] $message]
} -result {{{x1 pumped} {x2 device} {x3 dummy} {x4 resistor} {x5 capacitor}} 1 {PATH: x1 is a nokit_diode, whose noise is not known}}

test noise-8 {a parameter file that is missing, garbled, repeats a name or lacks the well's amplitude fails} -body {
    set results {}
    foreach {name text} {
        garbled "covered 1\nwell_volts 0.3\nx1 1.2e-2e\n"
        repeated "covered 1\nwell_volts 0.3\ncovered 1\n"
        short "covered 1\n"
    } {
        set path [write_text [file join $folder params $name.params] $text]
        lappend results [catch {::finebias::noise::read_params $path} message] [string map [list $path PATH] $message]
    }
    lappend results [catch {::finebias::noise::read_params [file join $folder params none.params]}]
    join $results \n
} -result [join {
    1 {PATH line 3: cannot read 'x1 1.2e-2e'}
    1 {PATH line 3: cannot read 'covered 1'}
    1 {PATH: no well_volts}
    1
} \n]

test noise-9 {sources from densities of another netlist, or with a corner's file missing, fail} -body {
    proc extra_params {corner} { return {covered 1 well_volts 0.3 x9 1e-24} }
    set other [params_root other extra_params]
    set missing [params_root missing plain_params]
    file delete [file join $missing build noise ss_hot.params]
    list [catch {::finebias::noise::sources_text $other $ladder "" noise.test} first] $first \
        [catch {::finebias::noise::sources_text $missing $ladder "" noise.test} second] [string map [list $missing ROOT] $second]
} -cleanup {
    rename extra_params {}
} -match glob -result {1 {the densities of process * are not those of noise_ladder.spice; rerun make noise} 1 {ROOT/build/noise/ss_hot.params: no such parameter file}}

test noise-10 {the plan of the testbenches, and a garbled or short plan, fail} -body {
    set text [read_text [file join $::project benches noise_plan.spice]]
    set results [list [dict get $plan noise_periods] [dict get $plan noise_points] \
        [::finebias::noise::band_points $plan 10e6]]
    foreach {name changed} [list \
            garbled [string map {"= 6e6" "= 6e6e"} $text] \
            short [regsub -line {^\.param noise_tone_rf2 .*$} $text ""] \
            reversed [string map {"= 6e6" "= 15e6"} $text]] {
        set path [write_text [file join $folder plans $name.spice] $changed]
        lappend results [catch {::finebias::noise::plan $path} message] [string map [list $path PATH] $message]
    }
    join $results \n
} -result [join {
    40 65536 33
    1 {PATH line 10: cannot read '.param noise_band_low      = 6e6e'}
    1 {PATH: no noise_tone_rf2}
    1 {PATH: the band ends below its start}
} \n]

# ----------------------------------------------------------------------------
# Densities that follow the deck's corner
# ----------------------------------------------------------------------------
# Each corner's table of the pumped device holds its own index (from 1) as
# the amplitude at every well voltage.  With its unit source held at 1 V
# and the device off, the drain source carries only that amplitude.

set corner_index [dict create]
foreach corner [::finebias::limits::corners] {
    dict set corner_index $corner [expr {[dict size $corner_index] + 1}]
}

proc indexed_params {corner} {
    set index [dict get $::corner_index $corner]
    set params [dict create covered 1 well_volts 0.3]
    foreach v [::finebias::noise::well_points 0.3] k [lsearch -all [::finebias::noise::well_points 0.3] *] {
        dict set params x1_v$k $v
        dict set params x1_s$k [expr {($index * 1e-6) ** 2}]
        dict set params x1_f$k 0.0
    }
    return $params
}

test noise-11 {the pumped table of the kit's corner and the deck's temperature is chosen} -body {
    set netlist [write_text [file join $folder pumped.spice] \
        ".subckt pumped IFP G VSS LOP\nX1 IFP G VSS LOP sky130_fd_pr__nfet_01v8 w=1 l=0.35\n.ends\n"]
    set root [params_root pumped indexed_params]
    set sources [write_text [file join $folder pumped_sources.spice] \
        [::finebias::noise::sources_text $root $netlist "" noise.test]]
    regexp {\nBNx1 .*?\* v\(noise_unit(\d+)\) \+} [read_text $sources] -> unit
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set results {}
    foreach corner {tt ss_hot fs_cold} {
        set conditions [::finebias::limits::corner $corner]
        set run [run_deck pumped_$corner [join [list "* pumped table at $corner" \
            ".lib $library [dict get $conditions process]" ".temp [dict get $conditions temp]" \
            ".param f_lo = 1.39e9 noise_step = 1e-9 noise_stop = 2e-9" ".include $sources" ".include $netlist" \
            "xdut IFP G VSS LOP pumped" "VD IFP 0 0.5" "VG G 0 0" "VS VSS 0 0" "VW LOP 0 0.1" \
            "ITEST 0 noise_unit$unit 1" ".control" "op" "print i(vd)" ".endc" ".end" ""] \n]]
        if {![regexp -line {^i\(vd\) = (\S+)} [read_text [file join $run log.txt]] -> amps]} {
            error "no drain current at $corner"
        }
        lappend results $corner [expr {round(-$amps * 1e6)}]
    }
    set results
} -result {tt 1 ss_hot 5 fs_cold 10}

# ----------------------------------------------------------------------------
# Periodogram
# ----------------------------------------------------------------------------

test noise-12 {the periodogram of white noise of known density, pooled over two records} -body {
    set step [expr {4e-6 / 65536}]
    set record [::noise::read_record [white_record [file join $folder white.dat] 1e-16 131072 $step] {v(ifp) v(ifn)}]
    set segments [::noise::segments [dict get $record v(ifp)] [::noise::interval [dict get $record time]] 4e-6]
    set densities [::noise::periodogram $segments $step 6e6 14e6]
    set mean [::noise::band_mean $densities $step 65536]
    set spread [::noise::spread_db [expr {[dict size $densities] * [llength $segments]}]]
    puts [format "noise-12: %.4g V^2/Hz against 1e-16, spread %.3f dB" $mean $spread]
    list [llength $segments] [dict size $densities] [expr {abs(10.0 * log10($mean / 1e-16)) < 3 * $spread}]
} -result {2 33 1}

test noise-13 {a tone inside the band fails as a tone, and reads its known power where its bin is left out} -body {
    set step [expr {4e-6 / 65536}]
    set record [::noise::read_record [white_record [file join $folder tone.dat] 1e-16 65536 $step {{9.25e6 1e-4}}] {v(ifp) v(ifn)}]
    set segments [::noise::segments [dict get $record v(ifp)] $step 4e-6]
    set densities [::noise::periodogram $segments $step 6e6 14e6]
    set failed [list [catch {::noise::band_mean $densities $step 65536} message] $message]
    set kept [::noise::periodogram $segments $step 6e6 14e6 {37}]
    set mean [::noise::band_mean $kept $step 65536]
    set tone [dict get $densities 37]
    list {*}$failed [expr {abs(10.0 * log10($mean / 1e-16)) < 3 * [::noise::spread_db 32]}] \
        [expr {abs(10.0 * log10($tone / (1e-8 * 4e-6 / 2.0))) < 0.1}]
} -match glob -result {1 {a tone at 9.25e+06 Hz stands * dB above the rest of the band} 1 1}

test noise-14 {a record too short for one segment, or not a whole number of them, fails} -body {
    set step [expr {4e-6 / 65536}]
    set record [::noise::read_record [white_record [file join $folder short.dat] 1e-16 4096 $step] {v(ifp) v(ifn)}]
    set long [lrepeat 98304 0.0]
    list [catch {::noise::segments [dict get $record v(ifp)] $step 4e-6} first] $first \
        [catch {::noise::segments $long $step 4e-6} second] $second
} -result {1 {the record holds 4096 samples (2.5e-07 s), shorter than one segment of 4e-06 s} 1 {the record holds 98304 samples, not a whole number of segments of 65536}}

# ----------------------------------------------------------------------------
# DSB noise figure of an ideal mixer
# ----------------------------------------------------------------------------
# The testbench's source and comb around a noiseless multiplier, as
# tests/cases/noise_standin.sp writes its record, through benches/noise.tcl.

proc standin {name share} {
    set text [read_text [file join $::cases noise_standin.sp]]
    set text [string map [list "\n.include PLAN\n" "\n.option seed=1\n.include [file join $::project benches noise_plan.spice]\n" \
        ".param block_share   = 0" ".param block_share   = $share"] $text]
    set run [run_deck $name $text]
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_F_LO) 1.39e9
    set ::env(SIGNOFF_F_RF) 1.4e9
    lassign [run_program [info nameofexecutable] [file join $::project benches noise.tcl]] status output
    if {$status || ![regexp -line {^nf_dsb_db\s*=\s*(\S+)} $output -> figure]
            || ![regexp -line {^nf_spread_db\s*=\s*(\S+)} $output -> spread]} {
        error "benches/noise.tcl failed: $output"
    }
    return [list $figure $spread]
}

test noise-15 {a noiseless block reads 0 dB, its source part holding both sidebands, within three spreads} -body {
    lassign [standin noiseless 0] figure spread
    puts [format "noise-15: %.3f dB, spread %.3f dB" $figure $spread]
    expr {abs($figure) < 3 * $spread}
} -result 1

test noise-16 {a block whose own output noise is twice the source's part reads 4.8 dB within three spreads} -body {
    lassign [standin noisy 2] figure spread
    puts [format "noise-16: %.3f dB, spread %.3f dB" $figure $spread]
    expr {abs($figure - 10.0 * log10(3.0)) < 3 * $spread}
} -result 1

# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------

proc post {script run} {
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_F_LO) 1.39e9
    set ::env(SIGNOFF_F_RF) 1.4e9
    lassign [run_program [info nameofexecutable] [file join $::project benches $script]] status output
    return [list $status [string map [list $run RUN] [lindex [split [string trim $output] \n] end]]]
}

test noise-17 {a run folder without its record fails with a message} -body {
    file mkdir [file join $folder empty]
    post noise.tcl [file join $folder empty]
} -result {1 {noise.tcl: RUN/noise_record.dat: no such record file}}

test noise-18 {missing or garbled .noise output of the check fails with a message} -body {
    set run [file join $folder check]
    file mkdir $run
    set results [post noise_check.tcl $run]
    set rows {}
    for {set k 0} {$k < 33} {incr k} { lappend rows [format " %.8e  %.8e" [expr {6e6 + $k * 250e3}] 3.5e-8] }
    write_text [file join $run check_noise_off.dat] [join $rows \n]\n
    write_text [file join $run check_noise_frozen.dat] [join [lrange $rows 0 31] \n]\n
    lappend results {*}[post noise_check.tcl $run]
    write_text [file join $run check_noise_frozen.dat] [join [lreplace [lrepeat 16 {*}$rows] 40 40 " 1.6e7 nan"] \n]\n
    lappend results {*}[post noise_check.tcl $run]
    join $results \n
} -result [join {
    1 {noise_check.tcl: RUN/check_noise_off.dat: no such spectrum file}
    1 {noise_check.tcl: RUN/check_noise_frozen.dat: 32 rows, not 16 runs of 33}
    1 {noise_check.tcl: RUN/check_noise_frozen.dat line 41: cannot read '1.6e7 nan'}
} \n]

file delete -force $folder
cleanupTests
