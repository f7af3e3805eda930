# ============================================================================
# noise_lib.tcl    periodograms, comb gains and the DSB noise figure
# ============================================================================

namespace eval ::noise {
    variable boltzmann 1.380649e-23
    # A noise bin this many times the band's mean density is a tone.  The
    # chance that a bin of averaged white noise reaches it is below 1e-8.
    variable spur_ratio 20.0
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# Run folder and frequencies of a post script, from the sign-off's
# environment.
proc ::noise::settings {} {
    set settings [dict create]
    foreach {key name} {folder SIGNOFF_DIR f_lo SIGNOFF_F_LO f_rf SIGNOFF_F_RF} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        dict set settings $key $::env($name)
    }
    foreach key {f_lo f_rf} {
        if {![finite [dict get $settings $key]] || !([dict get $settings $key] > 0)} {
            error "$key is '[dict get $settings $key]', not a frequency in Hz"
        }
    }
    return $settings
}

proc ::noise::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

proc ::noise::lines_of {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such $what file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} {
        error "$path: empty $what file"
    }
    return $lines
}

# A record that wrdata wrote with a single scale and vector names, as a
# dict of lists keyed by column name, time first.
proc ::noise::read_record {path names} {
    set lines [lines_of $path record]
    set expected [concat time $names]
    set header [lindex $lines 0]
    if {![string is list $header] || [string tolower [join $header " "]] ne [string tolower $expected]} {
        error "$path: header is '[string trim $header]', not '$expected'"
    }
    set record [dict create]
    foreach name $expected { dict set record $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![string is list $line] || [llength $line] != [llength $expected]} {
            error "$path: line $number has not [llength $expected] columns"
        }
        foreach name $expected value $line {
            if {![finite $value]} {
                error "$path: line $number holds '$value', not a finite number"
            }
            dict lappend record $name [expr {double($value)}]
        }
    }
    return $record
}

# A spectrum that wrdata wrote without vector names (frequency and value a
# row) as runs of count rows, each a list of values.
proc ::noise::read_spectra {path count {runs 1}} {
    set lines [lines_of $path spectrum]
    if {[llength $lines] != $count * $runs} {
        error "$path: [llength $lines] rows, not $runs runs of $count"
    }
    set found {}
    set run {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![finite [lindex $fields 0]] || ![finite [lindex $fields 1]]} {
            error "$path line $number: cannot read '[string trim $line]'"
        }
        lappend run [lindex $fields 1]
        if {[llength $run] == $count} {
            lappend found $run
            set run {}
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Periodogram
# ----------------------------------------------------------------------------

# Sample interval of a record's time column, which must be uniform.
proc ::noise::interval {times} {
    set count [llength $times]
    if {$count < 2} {
        error "the record holds $count samples"
    }
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1)}]
    if {!($step > 0)} {
        error "the record's time does not increase"
    }
    set index 0
    foreach time $times {
        if {abs($time - $first - $index * $step) > 1e-3 * $step} {
            error "the record's time is not uniform at sample $index ($time s)"
        }
        incr index
    }
    return $step
}

# The record cut into segments of the given length, each a whole number of
# samples.  A record shorter than one segment or not a whole number of
# them fails.
proc ::noise::segments {samples step length} {
    set points [expr {$length / $step}]
    if {abs($points - round($points)) > 1e-6 * $points} {
        error [format "a segment of %.6g s is not a whole number of %.6g s samples" $length $step]
    }
    set points [expr {round($points)}]
    set count [llength $samples]
    if {$count < $points} {
        error [format "the record holds %d samples (%.6g s), shorter than one segment of %.6g s" $count [expr {$count * $step}] $length]
    }
    if {$count % $points} {
        error [format "the record holds %d samples, not a whole number of segments of %d" $count $points]
    }
    set found {}
    for {set first 0} {$first < $count} {incr first $points} {
        lappend found [lrange $samples $first [expr {$first + $points - 1}]]
    }
    return $found
}

# Complex DFT of samples at one bin, by Goertzel's recurrence.
proc ::noise::dft {samples bin} {
    set count [llength $samples]
    set omega [expr {2.0 * acos(-1) * $bin / $count}]
    set coefficient [expr {2.0 * cos($omega)}]
    set previous 0.0
    set older 0.0
    foreach value $samples {
        set current [expr {$value + $coefficient * $previous - $older}]
        set older $previous
        set previous $current
    }
    return [list [expr {$previous - $older * cos($omega)}] [expr {$older * sin($omega)}]]
}

proc ::noise::power {transform} {
    lassign $transform real imaginary
    return [expr {$real * $real + $imaginary * $imaginary}]
}

# Bin of a frequency on the grid of a segment, which it must fall on, below
# half the sampling rate.
proc ::noise::bin {frequency length points} {
    set exact [expr {abs($frequency) * $length}]
    set bin [expr {round($exact)}]
    if {abs($exact - $bin) > 1e-6 * max(1.0, $exact)} {
        error [format "%.9g Hz is not on the %.9g Hz grid of a segment" $frequency [expr {1.0 / $length}]]
    }
    if {$bin < 1 || $bin >= $points / 2} {
        error [format "%.9g Hz is outside the band of a segment of %d samples" $frequency $points]
    }
    return $bin
}

# One-sided density in V^2/Hz of each bin from low to high, averaged over
# the segments, as a dict bin -> density.  Bins in skip are left out.
proc ::noise::periodogram {segments step low high {skip {}}} {
    set points [llength [lindex $segments 0]]
    set length [expr {$points * $step}]
    set first [bin $low $length $points]
    set last [bin $high $length $points]
    if {$last - $first < 1} {
        error [format "a segment of %.6g s holds fewer than two bins from %.6g to %.6g Hz" $length $low $high]
    }
    set densities [dict create]
    for {set k $first} {$k <= $last} {incr k} {
        if {$k in $skip} { continue }
        set sum 0.0
        foreach segment $segments {
            set sum [expr {$sum + [power [dft $segment $k]]}]
        }
        dict set densities $k [expr {2.0 * $step * $sum / ($points * [llength $segments])}]
    }
    if {[dict size $densities] < 2} {
        error "fewer than two bins are left in the band"
    }
    return $densities
}

# Mean of a periodogram's bins, which fails when one bin stands far above
# the others as a tone would.
proc ::noise::band_mean {densities step points} {
    variable spur_ratio
    set sum 0.0
    dict for {k density} $densities {
        set sum [expr {$sum + $density}]
    }
    set mean [expr {$sum / [dict size $densities]}]
    dict for {k density} $densities {
        set others [expr {($sum - $density) / ([dict size $densities] - 1)}]
        if {$density > $spur_ratio * $others} {
            error [format "a tone at %.6g Hz stands %.1f dB above the rest of the band" \
                [expr {$k / ($points * $step)}] [expr {10.0 * log10($density / $others)}]]
        }
    }
    return $mean
}

# Standard deviation in dB of a mean of count averaged bins of white noise.
proc ::noise::spread_db {count} {
    return [expr {10.0 / log(10.0) / sqrt($count)}]
}

# ----------------------------------------------------------------------------
# DSB noise figure
# ----------------------------------------------------------------------------

# Power gain from the source EMF to the differential IF of one tone, over
# every segment.
proc ::noise::tone_gain {outputs emfs if_bin rf_bin tone_volts} {
    set out 0.0
    set in 0.0
    foreach output $outputs emf $emfs {
        set out [expr {$out + [power [dft $output $if_bin]]}]
        set in [expr {$in + [power [dft $emf $rf_bin]]}]
    }
    set points [llength [lindex $emfs 0]]
    set found [expr {2.0 * sqrt($in / [llength $emfs]) / $points}]
    if {abs(20.0 * log10(max($found, 1e-300) / $tone_volts)) > 1.0} {
        error [format "the comb tone at bin %d of the source reads %.4g V, not %.4g V" $rf_bin $found $tone_volts]
    }
    return [expr {$out / $in}]
}

# Figures of one noise record.  plan holds the bench's plan; f_lo and f_rf
# the corner's frequencies.  The source's part at each noise bin is the
# density of the source resistance at the standard temperature times the
# sum of the RF and image gains, each a straight line in frequency through
# its two tones.  The transient sees each sample of a source at one time
# step, as it sees the tones, so the density needs no correction for the
# sampling.
proc ::noise::figure {record plan f_lo f_rf} {
    variable boltzmann
    dict with plan {}
    set f_if [expr {$f_rf - $f_lo}]
    set step [interval [dict get $record time]]
    set length [expr {$noise_periods / $f_if}]
    set outputs [segments [lmap p [dict get $record v(ifp)] n [dict get $record v(ifn)] {expr {$p - $n}}] $step $length]
    set emfs [segments [dict get $record v(rf_source)] $step $length]
    set points [llength [lindex $outputs 0]]
    set tone_volts [expr {sqrt(8.0 * $noise_source_ohms * 1e-3 * pow(10.0, $noise_tone_dbm / 10.0))}]
    set source_density [expr {4.0 * $boltzmann * $noise_source_kelvin * $noise_source_ohms}]

    # comb
    set lines {}
    set skip {}
    foreach side {rf image} sign {1 -1} {
        set line {}
        foreach offset [list [set noise_tone_${side}1] [set noise_tone_${side}2]] {
            set if_bin [bin $offset $length $points]
            set rf_bin [bin [expr {$f_lo + $sign * $offset}] $length $points]
            if {$if_bin < [bin $noise_band_low $length $points] || $if_bin > [bin $noise_band_high $length $points]} {
                error [format "the comb tone at %.6g Hz lies outside the band" $offset]
            }
            lappend skip $if_bin
            lappend line $offset [tone_gain $outputs $emfs $if_bin $rf_bin $tone_volts]
        }
        dict set lines $side $line
    }

    # noise and the source's part
    set densities [periodogram $outputs $step $noise_band_low $noise_band_high $skip]
    set total 0.0
    set source 0.0
    dict for {k density} $densities {
        set f [expr {$k / $length}]
        set total [expr {$total + $density}]
        foreach side {rf image} {
            lassign [dict get $lines $side] f1 g1 f2 g2
            set gain [expr {$g1 + ($g2 - $g1) * ($f - $f1) / ($f2 - $f1)}]
            set source [expr {$source + $source_density * $gain}]
        }
    }
    set count [dict size $densities]
    set output_density [band_mean $densities $step $points]
    return [dict create \
        nf_dsb_db      [expr {10.0 * log10($total / $source)}] \
        nf_spread_db   [spread_db [expr {$count * [llength $outputs]}]] \
        output_density $output_density \
        source_share   [expr {$source / $total}] \
        gain_rf_db     [expr {10.0 * log10(([lindex [dict get $lines rf] 1] + [lindex [dict get $lines rf] 3]) / 2.0)}] \
        gain_image_db  [expr {10.0 * log10(([lindex [dict get $lines image] 1] + [lindex [dict get $lines image] 3]) / 2.0)}] \
        bins           $count \
        segments       [llength $outputs]]
}

# ----------------------------------------------------------------------------
# Check against .noise
# ----------------------------------------------------------------------------

# Band mean of the squared densities of .noise runs, averaged over runs.
proc ::noise::noise_mean {path count runs} {
    set sum 0.0
    foreach run [read_spectra $path $count $runs] {
        foreach density $run {
            set sum [expr {$sum + $density * $density}]
        }
    }
    return [expr {$sum / ($count * $runs)}]
}

# Band mean of a record's periodogram, the record one segment long.
proc ::noise::record_mean {record column plan f_if} {
    dict with plan {}
    set step [interval [dict get $record time]]
    set segments [segments [dict get $record $column] $step [expr {$noise_periods / $f_if}]]
    set densities [periodogram $segments $step $noise_band_low $noise_band_high]
    return [list [band_mean $densities $step [llength [lindex $segments 0]]] \
        [expr {[dict size $densities] * [llength $segments]}]]
}

# The check bench's figures from its run folder: the LO-off record's
# differential density against .noise's, and the LO-on record's density at
# IFP against the mean of .noise over the frozen phases, each in dB.
proc ::noise::check {folder plan f_lo f_rf} {
    set f_if [expr {$f_rf - $f_lo}]
    set count [::finebias::noise::band_points $plan $f_if]
    set phases 16

    set noise_off [noise_mean [file join $folder check_noise_off.dat] $count 1]
    set noise_on [noise_mean [file join $folder check_noise_frozen.dat] $count $phases]

    set off [read_record [file join $folder check_record_off.dat] {v(ifp) v(ifn)}]
    dict set off difference [lmap p [dict get $off v(ifp)] n [dict get $off v(ifn)] {expr {$p - $n}}]
    lassign [record_mean $off difference $plan $f_if] record_off bins
    set on [read_record [file join $folder check_record_on.dat] {v(ifp) v(ifn)}]
    lassign [record_mean $on v(ifp) $plan $f_if] record_on

    foreach value [list $noise_off $noise_on] {
        if {!($value > 0)} {
            error ".noise gives no density in the band"
        }
    }
    return [dict create \
        lo_off_db  [expr {10.0 * log10($record_off / $noise_off)}] \
        lo_on_db   [expr {10.0 * log10($record_on / $noise_on)}] \
        spread_db  [spread_db $bins] \
        record_off $record_off noise_off $noise_off record_on $record_on noise_on $noise_on phases $phases]
}
