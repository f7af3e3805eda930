# ============================================================================
# fft_lib.tcl    coherent tone amplitudes and two-tone figures
# ============================================================================

namespace eval ::fft {
    variable points 32768
    variable columns {time v(ifp) v(ifn) v(rf)}
    variable twiddles {}
}

# ----------------------------------------------------------------------------
# Window files
# ----------------------------------------------------------------------------

# Read one window as written by wrdata with a single scale and vector names.
# Every value must be in wrdata's exponent form, so a number cut short by a
# truncated file is caught.  Returns a dict of lists keyed by column name.
proc ::fft::read_window {path {suffix ""}} {
    variable columns
    set expected [lmap name $columns {
        expr {$name eq "time" ? $name : "[string range $name 0 end-1]$suffix)"}
    }]
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such window file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} {
        error "$path: empty window file"
    }
    set header [lindex $lines 0]
    if {![string is list $header] || [string tolower [join $header " "]] ne $expected} {
        error "$path: header is '[string trim $header]', not '$expected'"
    }

    set window [dict create]
    foreach name $columns { dict set window $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![string is list $line] || [llength $line] != [llength $columns]} {
            error "$path: line $number has not [llength $columns] columns"
        }
        foreach name $columns value $line {
            if {![regexp {^[-+]?\d\.\d+[eE][-+]\d+$} $value] || ![finite $value]} {
                error "$path: line $number holds '$value', not a finite number"
            }
            dict lappend window $name [expr {double($value)}]
        }
    }
    return $window
}

# Means of the columns of a file that wrdata wrote with a single scale, in
# the order of names, which the header must hold after the scale.
proc ::fft::column_means {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {[llength $lines] < 2 || ![string is list $header] || [string tolower [lrange $header 1 end]] ne [string tolower $names]} {
        error "$path: header is '[string trim $header]', not a scale and '$names'"
    }
    set sums [lrepeat [llength $names] 0.0]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![string is list $line] || [llength $line] != [llength $names] + 1} {
            error "$path: line $number has not [expr {[llength $names] + 1}] columns"
        }
        set column 0
        foreach value [lrange $line 1 end] {
            if {![finite $value]} {
                error "$path: line $number holds '$value', not a finite number"
            }
            lset sums $column [expr {[lindex $sums $column] + $value}]
            incr column
        }
    }
    set count [expr {[llength $lines] - 1}]
    return [lmap sum $sums {expr {$sum / $count}}]
}

proc ::fft::finite {value} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < Inf}} below] && $below}]
}

# Window length in seconds after checking the sampling grid: the expected
# point count, a uniform step, and a whole number of grid periods.
proc ::fft::window_length {times grid} {
    variable points
    set count [llength $times]
    if {$count != $points} {
        error "window holds $count points, not $points"
    }
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1)}]
    if {$step <= 0} {
        error "window time does not increase"
    }
    set index 0
    foreach time $times {
        if {abs($time - $first - $index * $step) > 1e-3 * $step} {
            error "window time is not uniform at point $index ($time s)"
        }
        incr index
    }
    set length [expr {$count * $step}]
    set periods [expr {$length * $grid}]
    if {round($periods) < 1 || abs($periods - round($periods)) > 1e-6} {
        error [format "window of %.9g s is %.9g periods of the %g Hz grid, not a whole number" $length $periods $grid]
    }
    return $length
}

# Bin of a tone in a window of the given length, which must fall on a whole
# bin below the Nyquist bin.
proc ::fft::bin {frequency length} {
    variable points
    set exact [expr {abs($frequency) * $length}]
    set bin [expr {round($exact)}]
    if {abs($exact - $bin) > 1e-6} {
        error [format "%g Hz is not on the window's frequency grid" $frequency]
    }
    if {$bin >= $points / 2} {
        error [format "%g Hz is above half the sampling rate" $frequency]
    }
    return $bin
}

# ----------------------------------------------------------------------------
# Single-bin DFT
# ----------------------------------------------------------------------------

proc ::fft::twiddles {count} {
    variable twiddles
    if {[llength [lindex $twiddles 0]] != $count} {
        set cosines {}
        set sines {}
        set step [expr {2.0 * acos(-1) / $count}]
        for {set index 0} {$index < $count} {incr index} {
            lappend cosines [expr {cos($step * $index)}]
            lappend sines [expr {sin($step * $index)}]
        }
        set twiddles [list $cosines $sines]
    }
    return $twiddles
}

# Peak amplitude in one DFT bin, with no window function.
proc ::fft::amplitude {samples bin} {
    set count [llength $samples]
    lassign [twiddles $count] cosines sines
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set phase [expr {($bin * $index) % $count}]
        set real [expr {$real + $value * [lindex $cosines $phase]}]
        set imaginary [expr {$imaginary - $value * [lindex $sines $phase]}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Tone amplitudes of one window: RF pin at the first tone, differential IF
# at the first tone's product, and both IM3 products.
proc ::fft::tones {window f_lo f_rf f_step} {
    set length [window_length [dict get $window time] $f_step]
    set differential [lmap positive [dict get $window v(ifp)] negative [dict get $window v(ifn)] {
        expr {$positive - $negative}
    }]
    set f_second [expr {$f_rf + $f_step}]
    return [dict create \
        rf        [amplitude [dict get $window v(rf)] [bin $f_rf $length]] \
        rf_second [amplitude [dict get $window v(rf)] [bin $f_second $length]] \
        if        [amplitude $differential [bin [expr {$f_rf - $f_lo}] $length]] \
        im3_low   [amplitude $differential [bin [expr {2 * $f_rf - $f_second - $f_lo}] $length]] \
        im3_high  [amplitude $differential [bin [expr {2 * $f_second - $f_rf - $f_lo}] $length]]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc ::fft::db {volts} {
    if {!($volts > 0)} {
        error "tone amplitude is $volts V, so it has no level in dB"
    }
    return [expr {20.0 * log10($volts)}]
}

# Power in dBm that a peak voltage delivers into 50 ohm.
proc ::fft::dbm {volts} {
    return [expr {[db $volts] - 10.0 * log10(100.0 * 1e-3)}]
}

# IM3 level from the power mean of the two products.
proc ::fft::im3_db {tones} {
    set low [dict get $tones im3_low]
    set high [dict get $tones im3_high]
    return [db [expr {sqrt(($low * $low + $high * $high) / 2.0)}]]
}

proc ::fft::intercept {input_dbm if_db im3_db} {
    return [expr {$input_dbm + ($if_db - $im3_db) / 2.0}]
}

proc ::fft::slope {output_low output_high input_low input_high} {
    set step [expr {$input_high - $input_low}]
    if {$step == 0} {
        error "both windows have the same RF pin level, so no slope can be taken"
    }
    return [expr {($output_high - $output_low) / $step}]
}

# Both RF tones must reach the pin at one level, or the products at 9 and
# 12 MHz are not IM3 of this source.
proc ::fft::check_balance {tones} {
    set difference [expr {[db [dict get $tones rf_second]] - [db [dict get $tones rf]]}]
    if {abs($difference) > 1.0} {
        error [format "the second RF tone is %+.2f dB from the first at the pin" $difference]
    }
}

# Figures from the tones of both windows, in either order. The window with
# the smaller RF pin tone is the lower level, whose tones come back too.
proc ::fft::figures {first second} {
    check_balance $first
    check_balance $second
    if {[dict get $first rf] <= [dict get $second rf]} {
        set lower $first
        set upper $second
    } else {
        set lower $second
        set upper $first
    }
    set rf_lower [db [dict get $lower rf]]
    set rf_upper [db [dict get $upper rf]]
    set if_lower [db [dict get $lower if]]
    set im3_lower [im3_db $lower]
    return [dict create \
        lower     $lower \
        gain_db   [expr {$if_lower - $rf_lower}] \
        iip3_dbm  [intercept [dbm [dict get $lower rf]] $if_lower $im3_lower] \
        if_slope  [slope $if_lower [db [dict get $upper if]] $rf_lower $rf_upper] \
        im3_slope [slope $im3_lower [im3_db $upper] $rf_lower $rf_upper]]
}

# Figures from the window files of one run.
proc ::fft::run {paths f_lo f_rf f_step {suffix ""}} {
    if {[llength $paths] != 2} {
        error "two windows are needed, not [llength $paths]"
    }
    set measured {}
    foreach path $paths {
        if {[catch {tones [read_window $path $suffix] $f_lo $f_rf $f_step} result]} {
            error [expr {[string match "$path:*" $result] ? $result : "$path: $result"}]
        }
        lappend measured $result
    }
    return [figures {*}$measured]
}
