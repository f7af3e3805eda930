# ============================================================================
# mismatch.test    Pelgrom estimates against hand values and Monte Carlo
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach name {design limits fit emit complex table volterra mismatch} {
    source [file join $::project finebias $name.tcl]
}

set folder [scratch mismatch]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc relative {found wanted} {
    return [expr {abs($found - $wanted) / abs($wanted)}]
}

# Run a script with PDK_ROOT pointing at a folder of stand-in kit files.
proc with_kit {root script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    ::finebias::mismatch::forget
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PDK_ROOT) $saved
        ::finebias::mismatch::forget
    }
}

# ----------------------------------------------------------------------------
# Kit cards
# ----------------------------------------------------------------------------
# The kit's own constants are written out here: nfet_01v8 draws inside
# swx_vth, scaled by delvto's three geometry factors, and pfet_01v8_lvt
# adds its draw to delvto unscaled.

test mismatch-1 {an nfet_01v8 finger of 10 by 0.35 um carries 3.356 mV um times the geometry factors} -body {
    set hand [expr {3.356e-3 * (0.008 * 8 / 0.35 + 0.992) * (0.035 * 7 / 10.0 + 0.965)
        * (0.001 * 56 / 3.5 + 0.999) / sqrt(3.5)}]
    relative [::finebias::mismatch::vth_sigma sky130_fd_pr__nfet_01v8 0.35 10] $hand
} -match regexp -result {^[0-9.]+e-1[0-9]$|^0.0$}

test mismatch-2 {a pfet_01v8_lvt finger of 10 by 2 um carries 10.89 mV um with no geometry factor} -body {
    format %.9f [expr {1e3 * [::finebias::mismatch::vth_sigma sky130_fd_pr__pfet_01v8_lvt 2 10]}]
} -result [format %.9f [expr {1e3 * 1.089e-2 / sqrt(20.0)}]]

test mismatch-3 {a res_high_po head is rhead_ps over the width plus 0.1558 um} -body {
    format %.6f [::finebias::mismatch::head_ohms 1.41]
} -result [format %.6f [expr {345.8312 / (1.41 + 0.1558)}]]

test mismatch-4 {a load's relative sigma combines body and head cards} -body {
    set body 1500.0
    set head 220.0
    set hand [expr {hypot($body * 2.060e-02 / sqrt(1.41 * 6.6), $head * 6.300e-02 / sqrt(1.41)) / ($body + $head)}]
    format %.6f [expr {[::finebias::mismatch::resistor_sigma 1.41 6.6 $body $head] / $hand}]
} -result 1.000000

# ----------------------------------------------------------------------------
# Missing and garbled cards
# ----------------------------------------------------------------------------

set kit [file join $folder kit sky130A libs.tech combined continuous]
write_text [file join $kit models_global.spice] ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
write_text [file join $kit models_fet.spice] [join {
    ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1"
    "+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"
    "+ delvto = {swx_vth*(0.5*/l+)}"
    ".ends"
    ".subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1"
    "+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"
    ".ends"
    ".subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1"
    "+ delvto = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt*1.1}"
    ".ends"
} \n]\n

test mismatch-5 {a garbled delvto fails naming the device} -body {
    with_kit [file join $folder kit] {
        list [catch {::finebias::mismatch::vth_sigma sky130_fd_pr__nfet_01v8 0.35 10} message] \
            [string match "the kit's delvto of sky130_fd_pr__nfet_01v8 cannot be evaluated*" $message]
    }
} -result {1 1}

test mismatch-6 {a matching constant missing from models_global.spice fails naming it} -body {
    with_kit [file join $folder kit] {
        list [catch {::finebias::mismatch::vth_sigma sky130_fd_pr__pfet_01v8_lvt 2 10} message] $message
    }
} -result {1 {the kit's models_global.spice sets no number sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}}

test mismatch-7 {a delvto with no draw fails rather than giving a sigma of 0} -body {
    with_kit [file join $folder kit] {
        list [catch {::finebias::mismatch::vth_sigma sky130_fd_pr__nfet_01v8_lvt 2 10} message] $message
    }
} -result {1 {the kit's delvto of sky130_fd_pr__nfet_01v8_lvt carries no mismatch draw}}

test mismatch-8 {a model the kit does not define, and a kit folder with no files, fail} -body {
    list [catch {::finebias::mismatch::vth_sigma nokit 2 10} first] $first \
        [with_kit [file join $folder none] {catch {::finebias::mismatch::vth_sigma sky130_fd_pr__nfet_01v8 2 10}}]
} -result {1 {the kit defines no subcircuit nokit} 1}

# ----------------------------------------------------------------------------
# Against the 300-sample Monte Carlo
# ----------------------------------------------------------------------------
# doc/mismatch.md holds the sigma of 300 samples at each temperature, from
# make mc.  Each estimate must lie within 25 %, which a lost square root of
# two (0.71 or 1.41) or a factor of two misses.

proc monte_carlo_sigma {temperature figure} {
    set channel [open [file join $::project doc mismatch.md] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\| $temperature C \\| $figure \\(\[^)\]*\\) \\| 300 \\| (\\S+) \\| (\\S+) \\|" $text -> mean sigma]} {
        error "doc/mismatch.md holds no 300-sample sigma of $figure at $temperature C"
    }
    return $sigma
}

proc estimate {corner} {
    set sizes [::finebias::design::sizes]
    set ranges [::finebias::design::ranges]
    set table [::finebias::table::read [::finebias::table::path $::project [dict get $sizes pair_length] $corner]]
    set wells [::finebias::volterra::wells [file join $::project build layout wells.spice]]
    set circuit [::finebias::volterra::circuit $sizes $ranges $table [::finebias::limits::corner $corner] $wells]
    return [::finebias::mismatch::estimate $table $circuit $sizes $ranges]
}

foreach {temperature corner} {-40 tt_cold 27 tt 85 tt_hot} {
    test mismatch-mc-$corner "both estimates within 25 % of the 300-sample sigma at $temperature C" -body {
        set found [estimate $corner]
        set results {}
        foreach figure {mirror_pct offset_mv} {
            set sigma [monte_carlo_sigma $temperature $figure]
            set ratio [expr {[dict get $found $figure] / $sigma}]
            puts [format "mismatch-mc-%s: %s estimate %.3f, 300 samples %.3f, ratio %.3f" \
                $corner $figure [dict get $found $figure] $sigma $ratio]
            lappend results [expr {abs($ratio - 1) <= 0.25}]
        }
        set results
    } -result {1 1}
}

file delete -force $folder
cleanupTests
