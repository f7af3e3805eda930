# ============================================================================
# iip3.test    intercept, gain and slope arithmetic of the post script
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project benches fft_lib.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Peak volts of a tone from its level in dBV.
proc volts {db} {
    return [expr {pow(10.0, $db / 20.0)}]
}

# Peak volts at the RF pin that deliver this many dBm into 50 ohm.
proc pin_volts {dbm} {
    return [expr {sqrt(100.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Tones of one window from levels in dB, both IM3 products alike.
proc window {rf_dbm if_db im3_db} {
    set rf [pin_volts $rf_dbm]
    return [dict create rf $rf rf_second $rf if [volts $if_db] \
        im3_low [volts $im3_db] im3_high [volts $im3_db]]
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

test iip3-1 {IF -20 and IM3 -70 at -36 dBm input give IIP3 -11 dBm} -body {
    near [::fft::intercept -36.0 -20.0 -70.0] -11.0
} -result 1

test iip3-2 {the same point through the figures of two windows} -body {
    set lower [window -36.0 -20.0 -70.0]
    set upper [window -30.0 -14.0 -52.0]
    set figures [::fft::figures $lower $upper]
    list [near [dict get $figures iip3_dbm] -11.0] \
        [near [dict get $figures gain_db] [expr {-20.0 - 20 * log10([pin_volts -36.0])}]]
} -result {1 1}

test iip3-3 {a 6 dB input step with IM3 up 18 dB gives a slope of 3.0} -body {
    list [near [::fft::slope -70.0 -52.0 -36.0 -30.0] 3.0] \
        [near [dict get [::fft::figures [window -36.0 -20.0 -70.0] [window -30.0 -14.0 -52.0]] im3_slope] 3.0]
} -result {1 1}

test iip3-4 {gain is IF over the single-tone RF pin amplitude} -body {
    set tones [dict create rf 0.01 rf_second 0.01 if 0.05 im3_low 1e-5 im3_high 1e-5]
    set upper [dict create rf 0.02 rf_second 0.02 if 0.1 im3_low 8e-5 im3_high 8e-5]
    near [dict get [::fft::figures $tones $upper] gain_db] [expr {20 * log10(5.0)}]
} -result 1

test iip3-5 {IM3 is the power mean of the 9 and 12 MHz products} -body {
    set one_sided [dict create im3_low 2e-5 im3_high 0.0]
    set unequal [dict create im3_low 3e-5 im3_high 1e-5]
    list [near [::fft::im3_db $one_sided] [expr {20 * log10(2e-5) - 10 * log10(2.0)}]] \
        [near [::fft::im3_db $unequal] [expr {10 * log10((9e-10 + 1e-10) / 2)}]]
} -result {1 1}

# ----------------------------------------------------------------------------
# Just past each slope limit
# ----------------------------------------------------------------------------

test iip3-6 {IM3 slopes of 3.31 and 2.69 come out as such} -body {
    set lower [window -36.0 -20.0 -70.0]
    list [format %.6f [dict get [::fft::figures $lower [window -30.0 -14.0 [expr {-70.0 + 6 * 3.31}]]] im3_slope]] \
        [format %.6f [dict get [::fft::figures $lower [window -30.0 -14.0 [expr {-70.0 + 6 * 2.69}]]] im3_slope]]
} -result {3.310000 2.690000}

test iip3-7 {IF slopes of 1.11 and 0.89 come out as such} -body {
    set lower [window -36.0 -20.0 -70.0]
    list [format %.6f [dict get [::fft::figures $lower [window -30.0 [expr {-20.0 + 6 * 1.11}] -52.0]] if_slope]] \
        [format %.6f [dict get [::fft::figures $lower [window -30.0 [expr {-20.0 + 6 * 0.89}] -52.0]] if_slope]]
} -result {1.110000 0.890000}

# ----------------------------------------------------------------------------
# Signs
# ----------------------------------------------------------------------------

test iip3-8 {a loss keeps its negative sign} -body {
    set figures [::fft::figures [window -36.0 -60.0 -120.0] [window -30.0 -54.0 -102.0]]
    set expected [expr {-60.0 - 20 * log10([pin_volts -36.0])}]
    list [expr {$expected < -10}] [near [dict get $figures gain_db] $expected]
} -result {1 1}

test iip3-9 {falling IM3 gives a negative slope and a low intercept its sign} -body {
    set figures [::fft::figures [window -36.0 -20.0 -40.0] [window -30.0 -14.0 -46.0]]
    list [format %.6f [dict get $figures im3_slope]] [format %.6f [dict get $figures iip3_dbm]]
} -result {-1.000000 -26.000000}

# ----------------------------------------------------------------------------
# Lower level pick
# ----------------------------------------------------------------------------

test iip3-10 {the lower RF level is found in either window order} -body {
    set lower [window -36.0 -20.0 -70.0]
    set upper [window -30.0 -14.5 -52.5]
    set forward [::fft::figures $lower $upper]
    set backward [::fft::figures $upper $lower]
    list [expr {$forward eq $backward}] [near [dict get $forward iip3_dbm] -11.0] \
        [format %.6f [dict get $forward if_slope]] [format %.6f [dict get $forward im3_slope]]
} -result {1 1 0.916667 2.916667}

test iip3-11 {windows at one RF level fail} -body {
    set level [window -36.0 -20.0 -70.0]
    list [catch {::fft::figures $level $level} message] [string match "*same RF pin level*" $message]
} -result {1 1}

test iip3-12 {an absent tone fails rather than giving an infinite level} -body {
    set lower [dict create rf 0.01 rf_second 0.01 if 0.05 im3_low 0.0 im3_high 0.0]
    set upper [window -30.0 -14.0 -52.0]
    list [catch {::fft::figures $lower $upper} message] [string match "*no level in dB*" $message]
} -result {1 1}

test iip3-13 {an unbalanced two-tone source fails} -body {
    set lower [dict create rf 0.01 rf_second 0.008 if 0.05 im3_low 1e-5 im3_high 1e-5]
    set upper [window -30.0 -14.0 -52.0]
    list [catch {::fft::figures $lower $upper} message] [string match "*second RF tone*" $message]
} -result {1 1}

cleanupTests
