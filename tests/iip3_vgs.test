# ============================================================================
# iip3_vgs.test    IM3 null, intercept rule and gate-source variant
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project studies iip3_vgs.tcl]

set folder [scratch iip3_vgs]
set limits [file join $::project signoff mixer.limits.toml]
set bounds [::iip3_vgs::slope_bounds $limits]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# ----------------------------------------------------------------------------
# Null finder
# ----------------------------------------------------------------------------

set one  {{0.600 3.0} {0.605 1.0} {0.610 -1.0} {0.615 -3.0}}
set none {{0.600 3.0} {0.605 1.0} {0.610 0.5} {0.615 2.0}}
set two  {{0.600 3.0} {0.605 1.0} {0.610 -1.0} {0.615 -3.0} {0.620 -1.5} {0.625 1.5}}

test iip3_vgs-1 {one sign change gives one null, in both orders of the grid} -body {
    list [rounded [::iip3_vgs::nulls $one]] [rounded [::iip3_vgs::nulls [lreverse $one]]]
} -result {0.6075 0.6075}

test iip3_vgs-2 {a curve that keeps its sign has no null, in both orders} -body {
    list [::iip3_vgs::nulls $none] [::iip3_vgs::nulls [lreverse $none]] \
        [::iip3_vgs::deepest {} $none]
} -result {{} {} {}}

test iip3_vgs-3 {two sign changes give both nulls, in both orders} -body {
    list [rounded [::iip3_vgs::nulls $two]] [rounded [::iip3_vgs::nulls [lreverse $two]]]
} -result {{0.6075 0.6225} {0.6075 0.6225}}

test iip3_vgs-4 {the deeper null is chosen whichever comes first} -body {
    set levels {{0.600 -80} {0.605 -85} {0.610 -95} {0.615 -82} {0.620 -81} {0.625 -83}}
    set deeper_second {{0.600 -80} {0.605 -81} {0.610 -82} {0.615 -85} {0.620 -96} {0.625 -84}}
    list [format %.4f [::iip3_vgs::deepest {0.6075 0.6225} $levels]] \
        [format %.4f [::iip3_vgs::deepest {0.6225 0.6075} $levels]] \
        [format %.4f [::iip3_vgs::deepest {0.6075 0.6225} $deeper_second]] \
        [format %.4f [::iip3_vgs::deepest {0.6225 0.6075} $deeper_second]]
} -result {0.6075 0.6075 0.6225 0.6225}

test iip3_vgs-5 {a missing point fails} -body {
    list [catch {::iip3_vgs::nulls [lreplace $one 1 1]} message] $message
} -result {1 {the IM3 curve has no point at 0.6050 V (next is 0.6100 V)}}

test iip3_vgs-6 {a garbled point, a point twice and a single point fail} -body {
    list [catch {::iip3_vgs::nulls [lreplace $one 2 2 {0.610 -1.0x}]} message] $message \
        [catch {::iip3_vgs::nulls [lreplace $one 2 2 {0.610}]} message] $message \
        [catch {::iip3_vgs::nulls [linsert $one 1 {0.605 1.0}]} message] $message \
        [catch {::iip3_vgs::nulls [lrange $one 0 0]} message] $message
} -result {1 {IM3 point '0.610 -1.0x' is not a gate voltage and a level} 1 {IM3 point '0.610' is not a gate voltage and a level} 1 {the IM3 curve has no point at 0.6100 V (next is 0.6050 V)} 1 {an IM3 curve needs two points or more, not 1}}

test iip3_vgs-7 {a point of exactly zero is one null} -body {
    rounded [::iip3_vgs::nulls {{0.600 1.0} {0.605 0.0} {0.610 -1.0}}]
} -result {0.6050}

# ----------------------------------------------------------------------------
# Intercept rule
# ----------------------------------------------------------------------------

test iip3_vgs-8 {the slope's bounds are those of the im3_slope row} -body {
    set bounds
} -result {2.7 3.3}

test iip3_vgs-9 {slopes just inside and just past 2.7 and 3.3} -body {
    lmap slope {2.69 2.7 2.71 3.29 3.3 3.31} {::iip3_vgs::intercept_text 1.5 $slope $bounds}
} -result {{no intercept} 1.50 1.50 1.50 1.50 {no intercept}}

test iip3_vgs-10 {a garbled slope or IIP3 fails, as does a limits file without the row} -body {
    set stripped [write_text [file join $folder limits.toml] \
        [regsub {\[\[spec\]\]\nname   = "im3_slope"} [read_text $limits] {[[spec]]
name   = "im3_gradient"}]]
    list [catch {::iip3_vgs::intercept_text 1.5 3.0x $bounds} message] $message \
        [catch {::iip3_vgs::intercept_text {} 3.0 $bounds} message] $message \
        [catch {::iip3_vgs::slope_bounds $stripped} message] [string match "*0 rows named im3_slope*" $message]
} -result {1 {the slope '3.0x' is not a number} 1 {the IIP3 '' is not a number} 1 1}

# ----------------------------------------------------------------------------
# Check points
# ----------------------------------------------------------------------------

# A sweep of in-phase levels that cross zero once at 0.6075 V.
proc sweep_of {levels {mirror 0.600}} {
    set points {}
    set vgs 0.500
    foreach level $levels {
        lappend points [dict create vgs $vgs im3_inphase_v $level im3_dbm [expr {-80.0 - 100.0 / (1.0 + abs($level))}]]
        set vgs [expr {$vgs + 0.005}]
    }
    dict create mirror $mirror in $points points $points
}

test iip3_vgs-11 {with a null, two check points lie 25 mV either side and one on it} -body {
    set levels [lmap index [lrange [lsearch -all [lrepeat 41 x] x] 0 end] {expr {21.5 - $index}}]
    set points [::iip3_vgs::check_points [sweep_of $levels]]
    list [llength $points] [::iip3_vgs::distinct [lrange $points 0 end-1]] \
        [lmap point $points {list [lindex $point 0] [format %.4f [lindex $point 1]]}]
} -result {6 5 {{mirror 0.6000} {below_null 0.5825} {above_null 0.6325} {spread 0.5050} {spread 0.6950} {null 0.6075}}}

test iip3_vgs-12 {without a null, five check points spread over the region} -body {
    set points [::iip3_vgs::check_points [sweep_of [lrepeat 41 1.0]]]
    list [llength $points] [::iip3_vgs::distinct $points] [lsearch -all -inline -index 0 $points *null]
} -result {5 5 {}}

test iip3_vgs-13 {a sweep file with a garbled row fails} -body {
    set path [write_text [file join $folder sweep.tsv] [join [list "# sweep: mirror_vgs=0.6" \
        [join {vgs vds drain_low gain_db im3_dbm iip3_dbm im3_inphase_v region} \t] \
        [join {0.595 0.8 0.77 12.0 -90.0 5.0 1e-6 in} \t] [join {0.600 0.7 0.67 13.0 -91.0 6.0 x in} \t]] \n]]
    list [catch {::iip3_vgs::read_sweep $path} message] $message
} -match glob -result {1 {*line 4: im3_inphase_v 'x' is not a number}}

test iip3_vgs-18 {the worst error is the one of greatest magnitude, in both orders} -body {
    list [::iip3_vgs::extreme {-2.0 1.5}] [::iip3_vgs::extreme {1.5 -2.0}] \
        [::iip3_vgs::extreme {2.0 -1.5}] [::iip3_vgs::extreme {-1.5 2.0}] \
        [catch {::iip3_vgs::extreme {}} message] $message
} -result {-2.0 -2.0 2.0 2.0 1 {no values to take the greatest of}}

# ----------------------------------------------------------------------------
# Gate-source variant
# ----------------------------------------------------------------------------

set cells [file join $::project cells]

# Element lines of a written variant, with the source and what matches the
# replica diode and the mirror output on vb.
proc variant_lines {path} {
    set text [read_text $path]
    set found [dict create source {} replica {} output {} reference {}]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $fields 0] {
            V* { dict lappend found source [lrange $fields 1 3] }
            X* {
                lassign [::finebias::reduce::device $line] name nodes model
                set nets [lmap node $nodes {string tolower [::finebias::reduce::net_of $node]}]
                if {[llength $nodes] == 4 && [string match *nfet* $model] && [lindex $nets 1] eq "vb"
                        && [lsort [list [lindex $nets 0] [lindex $nets 2]]] eq {vb vss}} {
                    dict lappend found replica $name
                }
                if {[llength $nodes] == 4 && [string match *pfet* $model] && "vb" in $nets} {
                    dict lappend found output $name
                }
                if {[llength $nodes] == 4 && [string match *pfet* $model] && [lindex $nets 0] eq "iref"} {
                    dict lappend found reference $name
                }
            }
        }
    }
    dict set found first [lindex [split $text \n] 0]
    return $found
}

test iip3_vgs-14 {the variant holds RG's far end at the requested VGS, with no replica bias} -body {
    set out [file join $folder case mixer.spice]
    ::iip3_vgs::write_variant 0.6125 [file join $::cases gate_source mixer.spice] $out
    set found [variant_lines $out]
    list [dict get $found source] [dict get $found replica] [dict get $found output] [dict get $found reference] \
        [string match "* generated by studies/gate_source.tcl:*" [dict get $found first]]
} -result {{{vb__n58 VSS 0.6125}} {} {} X1 1}

test iip3_vgs-15 {the variant of the reduced RC netlist of make build holds the same} -body {
    set out [file join $folder rc mixer.spice]
    set result [::iip3_vgs::write_variant 0.5 [file join $::project build rc mixer.spice] $out]
    set found [variant_lines $out]
    list [llength [dict get $found source]] [lrange [lindex [dict get $found source] 0] 1 2] \
        [dict get $found replica] [dict get $found output] [llength [dict get $found reference]]
} -result {1 {VSS 0.5000} {} {} 1}

test iip3_vgs-16 {a netlist without the replica, with two, or a garbled VGS fails, and writes nothing} -body {
    set text [read_text [file join $::cases gate_source mixer.spice]]
    set without [write_text [file join $folder without.spice] [regsub -line {^X21 .*$} $text ""]]
    set twice [write_text [file join $folder twice.spice] [regsub -line {^(X21 .*)$} $text "\\1\nX22b VSS vb__n53 vb VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=1"]]
    set results {}
    foreach {vgs input} [list 0.6 $without 0.6 $twice 0.6x [file join $::cases gate_source mixer.spice]] {
        set out [file join $folder bad [file rootname [file tail $input]] mixer.spice]
        lappend results [catch {::iip3_vgs::write_variant $vgs $input $out} message] $message [file exists $out]
    }
    set results
} -match glob -result {1 {*: 0 devices match the replica diode, not one} 0 1 {*: 2 devices match the replica diode, not one} 0 1 {VGS '0.6x' is not a gate voltage between 0 and 1.8 V} 0}

# ----------------------------------------------------------------------------
# Engine at the mirror's VGS against the sign-off's prediction
# ----------------------------------------------------------------------------
# The fixture holds the probe files and post.log of the committed block's
# twotone run at tt.  The study fits the block's probes, then holds the gate
# at the VGS that the fit gives from the static drain.

test iip3_vgs-17 {the engine's IIP3 at the mirror's VGS at tt is the sign-off's prediction within 0.05 dB} -body {
    set fixture [file join $::fixtures iip3_vgs_tt]
    if {![regexp {predicted: gain \S+ dB, IM3 \S+ dBm, IIP3 (\S+) dBm, vgs (\S+) V} [read_text [file join $fixture post.log]] -> committed committed_vgs]} {
        error "the fixture's post.log has no predicted line"
    }
    lassign [::iip3_vgs::circuit tt $fixture [file join $::project build rc mixer.spice] 0] table circuit
    set mirror [::iip3_vgs::fitted_vgs $table $circuit]
    set engine [dict get [::iip3_vgs::engine $table $circuit $mirror] iip3_dbm]
    list [expr {abs($mirror - $committed_vgs) < 0.00005}] [format %.2f $committed] \
        [expr {abs($engine - $committed) <= 0.05 ? "within" : [format "%+.3f dB" [expr {$engine - $committed}]]}]
} -result {1 1.93 within}

file delete -force $folder
cleanupTests
