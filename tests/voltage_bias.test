# ============================================================================
# voltage_bias.test    spread, tt agreement and divider of the bias study
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project studies voltage_bias.tcl]

set folder [scratch voltage_bias]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Spread reader
# ----------------------------------------------------------------------------

set figures [dict create \
    "tt 1.0"      {gain_db 13.66 idd_ma 0.4871} \
    "ss_hot 1.0"  {gain_db 12.41 idd_ma 0.4602} \
    "ff_cold 1.0" {gain_db 14.02 idd_ma 0.5013}]
set points {"tt 1.0" "ss_hot 1.0" "ff_cold 1.0"}

proc summary {found} {
    list [dict get $found least] [dict get $found least_at] [dict get $found greatest] \
        [dict get $found greatest_at] [format %.2f [dict get $found spread]]
}

test voltage_bias-1 {unequal figures give the same least, greatest and spread in both orders} -body {
    list [summary [::voltage_bias::spread $figures $points gain_db]] \
        [summary [::voltage_bias::spread $figures [lreverse $points] gain_db]]
} -result {{12.41 {ss_hot 1.0} 14.02 {ff_cold 1.0} 1.61} {12.41 {ss_hot 1.0} 14.02 {ff_cold 1.0} 1.61}}

test voltage_bias-2 {the order of the figures themselves does not matter either} -body {
    set reversed [dict create]
    foreach point [lreverse [dict keys $figures]] { dict set reversed $point [dict get $figures $point] }
    summary [::voltage_bias::spread $reversed $points idd_ma]
} -result {0.4602 {ss_hot 1.0} 0.5013 {ff_cold 1.0} 0.04}

test voltage_bias-3 {a missing corner, a missing figure and a garbled figure each fail} -body {
    set missing_figure [dict replace $figures "ss_hot 1.0" {gain_db 12.41}]
    set garbled [dict replace $figures "ss_hot 1.0" {gain_db 12.4l idd_ma 0.4602}]
    list [catch {::voltage_bias::spread [dict remove $figures "ff_cold 1.0"] $points gain_db} message] $message \
        [catch {::voltage_bias::spread $missing_figure $points idd_ma} message] $message \
        [catch {::voltage_bias::spread $garbled $points gain_db} message] $message \
        [catch {::voltage_bias::spread $figures {} gain_db} message] $message
} -result {1 {no figures at ff_cold} 1 {ss_hot has no idd_ma} 1 {ss_hot: gain_db '12.4l' is not a number} 1 {no points to take the spread of gain_db over}}

test voltage_bias-4 {a crossing or a supply point is named as one} -body {
    list [::voltage_bias::shown_point "tt_rlow_chigh 1.0"] [::voltage_bias::shown_point "ss_cold 0.9"]
} -result {tt_rlow_chigh {ss_cold at 0.9 V}}

test voltage_bias-5 {the worst miss lies farthest outside the row, either side, in both orders} -body {
    set slopes {{im3_slope {ff_hot 1.0} 1.59} {im3_slope {tt_cold 1.0} 3.31} {im3_slope {sf_hot 1.0} 3.90}}
    set bounds {min 2.7 max 3.3}
    list [lindex [::voltage_bias::worst_miss $slopes $bounds] 1] [lindex [::voltage_bias::worst_miss [lreverse $slopes] $bounds] 1] \
        [lindex [::voltage_bias::worst_miss {{gain {a 1.0} 9.5} {gain {b 1.0} -6.9}} {min 10.0}] 1] \
        [lindex [::voltage_bias::worst_miss {{gain {b 1.0} -6.9} {gain {a 1.0} 9.5}} {min 10.0}] 1] \
        [catch {::voltage_bias::worst_miss {{gain {a 1.0} 9.5x}} {min 10.0}} message] $message
} -result {{ff_hot 1.0} {ff_hot 1.0} {b 1.0} {b 1.0} 1 {a: gain '9.5x' is not a number}}

test voltage_bias-6 {an IIP3 stands only where the IM3 slope lies within 2.7 to 3.3} -body {
    set slopes [dict create "a 1.0" {im3_slope 2.69} "b 1.0" {im3_slope 2.71} "c 1.0" {im3_slope 3.29} "d 1.0" {im3_slope 3.31}]
    list [::voltage_bias::intercepts $slopes {"a 1.0" "b 1.0" "c 1.0" "d 1.0"}] \
        [catch {::voltage_bias::intercepts [dict create "a 1.0" {gain_db 12}] {"a 1.0"}}]
} -result {{{b 1.0} {c 1.0}} 1}

test voltage_bias-21 {misses are told by transistor corner, with its supplies and crossings} -body {
    ::voltage_bias::where {{ff_hot_rlow_clow 1.0} {sf_hot 1.1} {ff_hot 1.0} {tt_rlow_chigh 1.0} {ff_hot 0.9} {ff_hot_rhigh_clow 1.0}}
} -result {1 of the 4 crossings of tt; ff_hot at 0.9, 1.0 V and 2 of its 4 crossings; sf_hot at 1.1 V}

# ----------------------------------------------------------------------------
# Agreement at tt
# ----------------------------------------------------------------------------
# The block draws 0.5 mA and its bias branch 7.5 uA, so a fixed bias of
# 0.4925 mA is the same current once the branch is added.

set block {gain_db 13.60 iip3_dbm 1.50 idd_ma 0.5000}

proc fixed {gain iip3 current} {
    return [dict create gain_db $gain iip3_dbm $iip3 idd_ma $current]
}

proc verdict {block fixed} {
    set result [::voltage_bias::agreement $block $fixed 7.5e-6]
    return [list [format %+.3f [dict get $result gain_db]] [format %+.3f [dict get $result iip3_db]] \
        [format %+.3f [dict get $result current_pct]] [dict get $result reasons]]
}

test voltage_bias-7 {gain just inside and just past 0.3 dB, either side} -body {
    list [verdict $block [fixed 13.89 1.50 0.4925]] [verdict $block [fixed 13.91 1.50 0.4925]] \
        [verdict $block [fixed 13.31 1.50 0.4925]] [verdict $block [fixed 13.29 1.50 0.4925]]
} -result {{+0.290 +0.000 +0.000 {}} {+0.310 +0.000 +0.000 {{gain +0.310 dB (limit 0.3 dB)}}} {-0.290 +0.000 +0.000 {}} {-0.310 +0.000 +0.000 {{gain -0.310 dB (limit 0.3 dB)}}}}

test voltage_bias-8 {IIP3 just inside and just past 0.5 dB, either side} -body {
    list [verdict $block [fixed 13.60 1.99 0.4925]] [verdict $block [fixed 13.60 2.01 0.4925]] \
        [verdict $block [fixed 13.60 1.01 0.4925]] [verdict $block [fixed 13.60 0.99 0.4925]]
} -result {{+0.000 +0.490 +0.000 {}} {+0.000 +0.510 +0.000 {{IIP3 +0.510 dB (limit 0.5 dB)}}} {+0.000 -0.490 +0.000 {}} {+0.000 -0.510 +0.000 {{IIP3 -0.510 dB (limit 0.5 dB)}}}}

test voltage_bias-9 {current just inside and just past 1 % with the bias branch added, either side} -body {
    list [verdict $block [fixed 13.60 1.50 0.49745]] [verdict $block [fixed 13.60 1.50 0.49755]] \
        [verdict $block [fixed 13.60 1.50 0.48755]] [verdict $block [fixed 13.60 1.50 0.48745]]
} -result {{+0.000 +0.000 +0.990 {}} {+0.000 +0.000 +1.010 {{current +1.010 % (limit 1.0 %)}}} {+0.000 +0.000 -0.990 {}} {+0.000 +0.000 -1.010 {{current -1.010 % (limit 1.0 %)}}}}

test voltage_bias-10 {without the bias branch the same currents are 1.5 % apart} -body {
    set result [::voltage_bias::agreement $block [fixed 13.60 1.50 0.4925] 0.0]
    list [format %+.2f [dict get $result current_pct]] [llength [dict get $result reasons]]
} -result {-1.50 1}

test voltage_bias-11 {a missing or garbled figure fails the check} -body {
    list [catch {::voltage_bias::agreement $block {gain_db 13.6 idd_ma 0.49} 7.5e-6} message] $message \
        [catch {::voltage_bias::agreement $block [fixed 13.6 1.5x 0.49] 7.5e-6} message] $message \
        [catch {::voltage_bias::agreement $block [fixed 13.6 1.5 0.49] -1} message] $message
} -result {1 {the fixed figures have no number for iip3_dbm} 1 {the fixed figures have no number for iip3_dbm} 1 {the bias branch current '-1' is not a current}}

test voltage_bias-20 {the fixed gate just inside and just past 0.1 mV at a corner, and a point without its DC} -body {
    set held [dict create "tt 1.0" {twotone_gate_v 0.63010 supply_gate_v 0.63010} "ss_hot 1.0" {twotone_gate_v 0.63019 supply_gate_v 0.63001}]
    set moved [dict replace $held "ff_hot 1.0" {twotone_gate_v 0.63010 supply_gate_v 0.62999}]
    set lost [dict replace $held "ff_hot 1.0" {twotone_gate_v 0.63010}]
    list [::voltage_bias::gate_held $held 0.6301] \
        [catch {::voltage_bias::gate_held $moved 0.6301} message] $message \
        [catch {::voltage_bias::gate_held $lost 0.6301} message] $message
} -result {2 1 {the fixed bias's gate reads 0.62999 V at ff_hot against 0.63010 V (limit 0.1 mV)} 1 {ff_hot has no number for supply_gate_v}}

# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------
# By hand, res_high_po 0.35 um wide: 325 ohm/sq over (L + 0.247 um) is
# 928.57 ohm/um, and the head adds 345.8 / 0.5058 = 683.7 ohm.  For 0.628 V
# from 1.0 V at 7.5 uA the divider is 133.33 kohm, 49.60 kohm above the
# gate and 83.73 kohm below, so 52.43 um and 89.19 um.  Those lengths give
# 928.57 x 52.677 + 683.7 = 49598 ohm and 928.57 x 89.437 + 683.7 = 83732
# ohm, a ratio of 83732 / 133330 = 0.62800.

test voltage_bias-12 {the divider's design value against the hand calculation at tt} -body {
    set design [::voltage_bias::divider_design 1.0 0.628 7.5e-6]
    set ratio [expr {83732.0 / (49598.0 + 83732.0)}]
    list [dict get $design top] [dict get $design bottom] \
        [expr {abs([dict get $design top_ohms] - 49598.0) < 2.0}] [expr {abs([dict get $design bottom_ohms] - 83732.0) < 2.0}] \
        [expr {abs([dict get $design gate] - $ratio) < 1e-5}] [format %.3f [expr {1e6 * [dict get $design amps]}]]
} -result {52.43 89.19 1 1 1 7.500}

test voltage_bias-13 {a divider that cannot give the gate voltage fails} -body {
    list [catch {::voltage_bias::divider_design 1.0 1.2 7.5e-6} message] $message \
        [catch {::voltage_bias::divider_design 1.0 0.6x 7.5e-6} message] $message \
        [catch {::voltage_bias::divider_design 1.0 0.628 1e-2} message] $message
} -result {1 {a divider cannot give 1.2 V from 1.0 V} 1 {the divider's gate voltage '0.6x' is not a positive number} 1 {37 ohm is below the head resistance of a 0.35 um res_high_po}}

test voltage_bias-14 {the divider variant puts both halves on the replica's end of RG, with the replica X21 and the mirror output X9 gone} -body {
    set out [file join $folder divider mixer.spice]
    ::gate_source::divider sky130_fd_pr__res_high_po_0p35 52.43 89.19 [file join $::cases gate_source mixer.spice] $out \
        [file join $::project cells mixer.spice] [file join $::project cells mixer_bias.spice]
    set found {}
    foreach line [split [read_text $out] \n] {
        if {[string match XRD* $line]} { lappend found $line }
        if {[regexp {^(X21|X9) } $line -> name]} { lappend found $name }
    }
    set found
} -result {{XRDTOP VDD vb__n58 VSS sky130_fd_pr__res_high_po_0p35 L=52.43} {XRDBOT vb__n58 VSS VSS sky130_fd_pr__res_high_po_0p35 L=89.19}}

test voltage_bias-15 {the divider's gate at tt just inside and just past 1 mV of its design, and a garbled one} -body {
    list [format %+.4f [::voltage_bias::divider_check 0.6310 0.6301]] \
        [catch {::voltage_bias::divider_check 0.6312 0.6301} message] $message \
        [format %+.4f [::voltage_bias::divider_check 0.6292 0.6301]] \
        [catch {::voltage_bias::divider_check 0.6290 0.6301} message] $message \
        [catch {::voltage_bias::divider_check {} 0.6301} message] $message
} -result {+0.0009 1 {the divider's gate reads 0.6312 V at tt against its design value 0.6301 V (limit 1.0 mV)} -0.0009 1 {the divider's gate reads 0.6290 V at tt against its design value 0.6301 V (limit 1.0 mV)} 1 {the divider's measured gate voltage '' is not a number}}

# ----------------------------------------------------------------------------
# Bench lines and points
# ----------------------------------------------------------------------------

set printed {twotone tt vdd=1.0: gain_db=13.66, iip3_dbm=1.57, if_slope=0.99, im3_slope=3.05, gate_dc_v=0.628
supply tt vdd=1.0: idd_ma=0.487, ibias_error_pct=-1.2, gate_dc_v=0.628, gate_lo_v=0.629
twotone ss_cold vdd=0.9: gain_db=12.9, iip3_dbm=1.1, if_slope=0.99, im3_slope=3.01, gate_dc_v=0.70}

test voltage_bias-16 {a point's figures come from both bench lines} -body {
    set lines [::voltage_bias::bench_lines $printed]
    ::voltage_bias::point_figures $lines "tt 1.0"
} -result {gain_db 13.66 iip3_dbm 1.57 if_slope 0.99 im3_slope 3.05 twotone_gate_v 0.628 idd_ma 0.487 ibias_error_pct -1.2 supply_gate_v 0.628 lo_gate_v 0.629}

test voltage_bias-17 {a point without its supply line, without the gate's DC or with a garbled figure fails} -body {
    set lines [::voltage_bias::bench_lines $printed]
    set no_gate [::voltage_bias::bench_lines [string map {", gate_dc_v=0.628\nsupply" "\nsupply"} $printed]]
    set garbled [::voltage_bias::bench_lines [string map {iip3_dbm=1.57 iip3_dbm=nan} $printed]]
    list [catch {::voltage_bias::point_figures $lines "ss_cold 0.9"} message] $message \
        [catch {::voltage_bias::point_figures $no_gate "tt 1.0"} message] $message \
        [catch {::voltage_bias::point_figures $garbled "tt 1.0"} message] $message
} -result {1 {ss_cold at 0.9 V: no supply line} 1 {tt: the twotone line has no gate_dc_v} 1 {tt: twotone iip3_dbm 'nan' is not a number}}

test voltage_bias-18 {the crossings are every corner at the four resistor and capacitor pairs} -body {
    set crossings [::voltage_bias::crossings]
    list [llength $crossings] [lmap crossing [lrange $crossings 0 3] {dict get $crossing name}] \
        [llength [::voltage_bias::extremes]] [llength [::voltage_bias::points_of supplies]]
} -result {44 {tt_rhigh_chigh tt_rhigh_clow tt_rlow_chigh tt_rlow_clow} 10 20}

test voltage_bias-19 {a deck without its anchor line, or with it twice, fails} -body {
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel "title\nop\nop\n.end"
    close $channel
    list [catch {::voltage_bias::deck_copy $deck [file join $folder out.sp] "run" {print x}} message] $message \
        [catch {::voltage_bias::deck_copy $deck [file join $folder out.sp] "op" {print x}} message] $message
} -match glob -result {1 {*deck.sp: 0 lines 'run', not one} 1 {*deck.sp: 2 lines 'op', not one}}

file delete -force $folder
cleanupTests
