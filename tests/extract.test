# ============================================================================
# extract.test    coefficient extractor
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach name {design limits fit emit table extract} {
    source [file join $::project finebias $name.tcl]
}

set folder [scratch extract]
set finebias [file join $::project bin finebias]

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

# The design's ranges with some settings replaced, written as name.tcl.
proc ranges_with {name settings} {
    set text [read_text [file join $::project design ranges.tcl]]
    dict for {key value} $settings {
        if {![regsub -line "^set $key\\s+.*$" $text [list set $key $value] text]} {
            error "no setting $key in design/ranges.tcl"
        }
    }
    return [write_text [file join $::folder $name.tcl] $text]
}

# A table as {comment columns rows}, each row a dict by column.
proc read_table {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set comment [lindex $lines 0]
    set columns [split [lindex $lines 1] \t]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set row [dict create]
        foreach column $columns value [split $line \t] {
            dict set row $column $value
        }
        lappend rows $row
    }
    return [list $comment $columns $rows]
}

proc table_row {table vgs vbs vds} {
    foreach row [lindex $table 2] {
        if {abs([dict get $row vgs] - $vgs) < 1e-9 && abs([dict get $row vbs] - $vbs) < 1e-9
                && abs([dict get $row vds] - $vds) < 1e-9} {
            return $row
        }
    }
    error "no row at vgs $vgs, vbs $vbs, vds $vds"
}

proc comment_value {table key} {
    if {![regexp "\\s$key=(\\S+)" [lindex $table 0] -> value]} {
        error "the comment line has no $key"
    }
    return $value
}

proc relative {found wanted} {
    return [expr {abs($found - $wanted) / abs($wanted)}]
}

# A small kit grid around the bias of the second simulation.
set small [dict create vgs_range {0.56 0.64 0.04} vbs_range {-0.10 0.10 0.10} vds_range {0.30 0.50 0.20}]
set small_ranges [ranges_with small $small]

# ----------------------------------------------------------------------------
# Coefficient names and the fit
# ----------------------------------------------------------------------------

test extract-1 {34 coefficients of orders 1 to 4 named by order and variables} -body {
    set names [lmap term [::finebias::fit::terms] {::finebias::fit::name $term}]
    list [llength $names] [llength [lsort -unique $names]] [lrange $names 0 3] \
        [::finebias::fit::name {1 1 0}] [::finebias::fit::name {2 1 0}] [::finebias::fit::name {3 1 0}] \
        [::finebias::fit::name {1 1 2}] [::finebias::fit::name {0 0 4}] [lindex $names end]
} -result {34 34 {K1_gm K1_gmb K1_gds K2_gm} K2_gm_gmb K3_2gm_gmb K4_3gm_gmb K4_gm_gmb_2gds K4_gds K4_gds}

# Every term to sixth order is present, so a term that leaks into another,
# or a step applied to the wrong axis, shows.
test extract-2 {the folded pseudo-inverse returns a sixth-order polynomial's own coefficients} -body {
    expr {srand(11)}
    set steps {0.005 0.01 0.02}
    set coefficients [dict create]
    for {set j 0} {$j <= 6} {incr j} {
        for {set k 0} {$j + $k <= 6} {incr k} {
            for {set l 0} {$j + $k + $l <= 6} {incr l} {
                dict set coefficients [list $j $k $l] [expr {(rand() - 0.5) * 10 ** ($j + $k + $l)}]
            }
        }
    }
    set samples {}
    for {set w -3} {$w <= 3} {incr w} {
        for {set v -3} {$v <= 3} {incr v} {
            for {set u -3} {$u <= 3} {incr u} {
                set sum 0.0
                dict for {term value} $coefficients {
                    lassign $term j k l
                    set sum [expr {$sum + $value * ($u * 0.005) ** $j * ($v * 0.01) ** $k * ($w * 0.02) ** $l}]
                }
                lappend samples $sum
            }
        }
    }
    set rows [::finebias::fit::fold_rows [::finebias::fit::pseudo_inverse 3 $steps 6] 3]
    set worst 0.0
    foreach term [::finebias::fit::terms] found [::finebias::fit::apply $rows $samples 3] {
        set worst [expr {max($worst, [relative $found [dict get $coefficients $term]])}]
    }
    expr {$worst < 1e-6}
} -result 1

test extract-3 {a window of 5 points cannot carry a sixth-order fit} -body {
    list [catch {::finebias::fit::pseudo_inverse 2 {0.005 0.01 0.005} 6} message] $message
} -result {1 {a window of 5 points along each axis cannot fit order 6}}

# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------
# The behavioural device of tests/cases runs through the extractor's own
# deck, ngspice run, reader and fit, with the design's window.

source [file join $::cases exponential_nfet.tcl]

set closed_tolerance 0.02

test extract-4 {every coefficient of the exponential device within 2 %} -body {
    set ranges [ranges_with closed [dict create vgs_range {0.50 0.60 0.05} \
        vbs_range {-0.20 0.20 0.10} vds_range {0.10 0.30 0.20}]]
    set settings [::finebias::extract::settings tt $ranges]
    dict set settings models [list ".include [file join $::cases exponential_nfet.spice]"]
    dict set settings instance "X1 d g 0 b exponential_nfet"
    dict set settings probe ""
    lassign [::finebias::extract::simulate $settings [file join $::folder closed]] samples capacitance
    set table [::finebias::extract::fit $settings $samples $capacitance]

    set terms [::finebias::fit::terms]
    set worst 0.0
    set failures {}
    foreach row $table {
        lassign $row vgs vbs vds
        foreach term $terms found [lrange $row 4 end] {
            set error [relative $found [closed_form $term $vgs $vbs $vds]]
            set worst [expr {max($worst, $error)}]
            if {$error > $::closed_tolerance} {
                lappend failures "[::finebias::fit::name $term] at $vgs $vbs $vds: [format %.3g $error]"
            }
        }
    }
    puts "extract-4: worst coefficient error [format %.2e $worst] over [llength $table] points"
    list [llength $table] [llength [lindex $table 0]] $failures
} -result {30 38 {}}

test extract-5 {the tolerance is well inside a missing factorial and each swapped pair} -body {
    set changes {}
    foreach {factorials rates pair} {
        0 {gate body drain} {}
        1 {body gate drain} {0 1}
        1 {gate drain body} {1 2}
        1 {drain body gate} {0 2}
    } {
        set least Inf
        foreach term [::finebias::fit::terms] {
            lassign $term j k l
            if {$pair eq "" && [factorial $j] * [factorial $k] * [factorial $l] == 1} { continue }
            if {$pair ne "" && [lindex $term [lindex $pair 0]] == [lindex $term [lindex $pair 1]]} { continue }
            set change [relative [closed_form $term 0.55 0.1 0.3 $factorials $rates] [closed_form $term 0.55 0.1 0.3]]
            set least [expr {min($least, $change)}]
        }
        lappend changes [expr {$least > 10 * $::closed_tolerance}]
    }
    set changes
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Kit device against a second simulation
# ----------------------------------------------------------------------------

set run [run_program tclsh $finebias extract tt --ranges $small_ranges --out [file join $folder tt.tsv]]
set table {}
if {[lindex $run 0] == 0} {
    set table [read_table [file join $folder tt.tsv]]
}

test extract-6 {the table holds 34 coefficients and nine capacitances at each of 18 points} -body {
    lassign $run status output
    set columns [lindex $table 1]
    list $status [regexp {^extract tt: 27 C, L = 0\.35 um, 18 points in [0-9.]+ s, wrote } $output] \
        [string match "# generated by bin/finebias extract: corner=tt temp=27 *" [lindex $table 0]] \
        [comment_value $table model] [comment_value $table section] \
        [lrange $columns 0 4] [lrange $columns end-5 end] [llength $columns] [llength [lindex $table 2]] \
        [file exists [file join $folder tt.run]] [glob -nocomplain -directory $folder tt.tsv.*]
} -result [list 0 1 1 {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} tt \
    {vgs vbs vds id K1_gm} {cdb csb cxdg cxdd cxbg cxbd} 47 18 0 {}]

# The same finger at one bias point: ngspice's own small-signal values, gm
# either side for a central difference (K2_gm is half of dgm/dvgs), and the
# gate and body capacitance from an .ac run, which are the sums of the
# table's capacitances at each node.
set bias {0.60 0.0 0.50}
set delta 0.005

proc reference {bias delta} {
    lassign $bias vgs vbs vds
    set settings [::finebias::extract::settings tt $::small_ranges]
    set probe [dict get $settings probe]
    set lines [list "* second simulation of one finger"]
    lappend lines {*}[dict get $settings models]
    lappend lines ".temp [dict get $settings temp]" ".option reltol=1e-6 abstol=1e-15 vntol=1e-12"
    lappend lines "vg g 0 $vgs ac 1" "vb b 0 $vbs ac 0" "vd d 0 $vds" [dict get $settings instance]
    lappend lines ".control" "set numdgt=15" "op"
    lappend lines "let gm = $probe\[gm\]" "let gmbs = $probe\[gmbs\]" "let gds = $probe\[gds\]"
    lappend lines "print gm gmbs gds"
    foreach {name value} [list gm_low [expr {$vgs - $delta}] gm_high [expr {$vgs + $delta}]] {
        lappend lines "alter vg dc = $value" "op" "let $name = $probe\[gm\]" "print $name"
    }
    lappend lines "alter vg dc = $vgs" "ac lin 1 1e6 1e6" \
        "let gate_farads = abs(imag(i(vg))) / (2 * pi * 1e6)" "print gate_farads"
    lappend lines "alter vg acmag = 0" "alter vb acmag = 1" "ac lin 1 1e6 1e6" \
        "let body_farads = abs(imag(i(vb))) / (2 * pi * 1e6)" "print body_farads"
    lappend lines ".endc" ".end" ""

    set run [file join $::folder reference]
    file mkdir $run
    write_text [file join $run deck.sp] [join $lines \n]
    lassign [run_program sh -c "cd '$run' && ngspice -b deck.sp"] status log
    set values [dict create]
    foreach name {gm gmbs gds gm_low gm_high gate_farads body_farads} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "the second simulation printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

set second {}
catch {set second [reference $bias $delta]} second_error

test extract-7 {K1 terms agree with ngspice's gm, gmbs and gds within 0.5 %} -body {
    set row [table_row $table {*}$bias]
    set results {}
    set words {}
    foreach {column name} {K1_gm gm K1_gmb gmbs K1_gds gds} {
        set error [relative [dict get $row $column] [dict get $second $name]]
        lappend results $column [expr {$error < 0.005}]
        lappend words "$column [format %.3f [expr {100 * $error}]] %"
    }
    puts "extract-7: [join $words {, }] from @m\[gm\], \[gmbs\] and \[gds\]"
    set results
} -result {K1_gm 1 K1_gmb 1 K1_gds 1}

test extract-8 {K2_gm agrees with a central difference of gm within 1 %} -body {
    set row [table_row $table {*}$bias]
    set difference [expr {([dict get $second gm_high] - [dict get $second gm_low]) / (4 * $delta)}]
    set error [relative [dict get $row K2_gm] $difference]
    puts "extract-8: K2_gm [dict get $row K2_gm], difference of gm [format %.9g $difference], [format %.3f [expr {100 * $error}]] %"
    expr {$error < 0.01}
} -result 1

test extract-9 {gate and body capacitance agree with an .ac run within 1 %} -body {
    set row [table_row $table {*}$bias]
    dict with row {}
    set gate [relative [expr {$cgs + $cgd + $cgb}] [dict get $second gate_farads]]
    set body [relative [expr {$cgb + $cdb + $csb}] [dict get $second body_farads]]
    puts "extract-9: gate [format %.3f [expr {100 * $gate}]] %, body [format %.3f [expr {100 * $body}]] %"
    list [expr {$gate < 0.01}] [expr {$body < 0.01}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Finger width
# ----------------------------------------------------------------------------
# Current per micron grows with finger width, so a 1 um table scaled by
# width would underestimate the design's finger.  At L = 0.35 um and
# vgs = 0.6 V the 10 um finger carries about 27 % more per micron.

set narrow_ranges [ranges_with narrow [dict merge $small {finger_width 1.0}]]
set narrow_run [run_program tclsh $finebias extract tt --ranges $narrow_ranges --out [file join $folder narrow.tsv]]
set narrow {}
if {[lindex $narrow_run 0] == 0} {
    set narrow [read_table [file join $folder narrow.tsv]]
}

test extract-10 {the finger follows finger_width with half a diffusion strip on each side} -body {
    lmap extracted [list $table $narrow] {
        lmap key {w l nf ad as pd ps} {comment_value $extracted $key}
    }
} -result {{10 0.35 1 1.45 1.45 10.29 10.29} {1 0.35 1 0.145 0.145 1.29 1.29}}

test extract-11 {a 10 um finger carries over 15 % more current per micron than a 1 um finger} -body {
    set wide [expr {[dict get [table_row $table {*}$bias] id] / 10.0}]
    set thin [dict get [table_row $narrow {*}$bias] id]
    puts "extract-11: [format %.4g [expr {1e6 * $wide}]] uA/um at 10 um, [format %.4g [expr {1e6 * $thin}]] uA/um at 1 um"
    expr {$wide > 1.15 * $thin}
} -result 1

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
# A stand-in ngspice on PATH replays a recorded run of the small grid with
# one fault planted.

set recorded [file join $folder recorded]
catch {::finebias::extract::simulate [::finebias::extract::settings tt $small_ranges] $recorded}

set fake [file join $folder fake]
file mkdir $fake
write_text [file join $fake ngspice] "#!/bin/sh\nexec tclsh [file join $::cases fake_ngspice.tcl] \"\$@\"\n"
file attributes [file join $fake ngspice] -permissions 0755

# Run the extractor with the stand-in; returns {status output table called}.
proc faulty {fault {corner tt} {ranges ""} {amount 0}} {
    if {$ranges eq ""} { set ranges $::small_ranges }
    set out [file join $::folder faults $fault.tsv]
    file mkdir [file dirname $out]
    file delete -force $out [file join $::folder called]
    lassign [run_program env PATH=$::fake:$::env(PATH) FINEBIAS_FAKE=$fault FINEBIAS_AMOUNT=$amount \
        FINEBIAS_RECORDED=$::recorded FINEBIAS_CALLED=$::folder \
        tclsh $::finebias extract $corner --ranges $ranges --out $out] status output
    set leftovers [glob -nocomplain -directory [file dirname $out] [file tail $out]*]
    list $status $output [expr {[llength $leftovers] > 0}] [file exists [file join $::folder called]]
}

test extract-12 {the stand-in replays a good run into a table} -body {
    faulty good
} -match glob -result {0 {extract tt: 27 C, L = 0.35 um, 18 points in * s, wrote *} 1 1}

test extract-13 {an unknown corner fails before ngspice starts} -body {
    faulty good nokit
} -result {1 {finebias: no corner nokit in signoff/mixer.limits.toml} 0 0}

test extract-14 {an ngspice run that fails leaves no table} -body {
    faulty fail
} -match glob -result {1 {finebias: ngspice failed at corner tt (exit status 1), see *ngspice.log} 0 1}

test extract-15 {ngspice printing garbage leaves no table} -body {
    faulty garbage
} -result {1 {finebias: sweep.dat line 1: 'garbage' is not a finite number} 0 1}

test extract-16 {a truncated sweep leaves no table} -body {
    faulty truncated
} -match glob -result {1 {finebias: sweep.dat ends after * rows where the sweep has *} 0 1}

test extract-17 {a missing sweep file leaves no table} -body {
    faulty no_sweep
} -result {1 {finebias: ngspice wrote no sweep.dat} 0 1}

test extract-18 {a run without its closing line leaves no table} -body {
    faulty no_end
} -match glob -result {1 {finebias: ngspice at corner tt stopped before the end of the sweeps, see *} 0 1}

test extract-19 {a current of nan or -inf leaves no table} -body {
    list [faulty nan_current] [faulty infinite_current]
} -result {{1 {finebias: sweep.dat line 101: 'nan' is not a finite number} 0 1} {1 {finebias: sweep.dat line 101: '-inf' is not a finite number} 0 1}}

test extract-20 {a row with a field missing leaves no table} -body {
    faulty short_row
} -match glob -result {1 {finebias: sweep.dat line 101 has 3 fields, not 4: '*'} 0 1}

test extract-21 {a vgs 2 nV off the grid fails and one 0.5 nV off passes} -body {
    list [lindex [faulty vgs_off tt "" 2e-9] 0] [lindex [faulty vgs_off tt "" 5e-10] 0]
} -result {1 0}

test extract-22 {sweeps that disagree by 2 ppm on the centre current fail, by 0.5 ppm pass} -body {
    list [lindex [faulty current_off tt "" 2e-6] 0] [lindex [faulty current_off tt "" 5e-7] 0]
} -result {1 0}

test extract-23 {a drain current of 1.5 A fails and one of 0.5 A passes} -body {
    set high [faulty current_value tt "" 1.5]
    list [lindex $high 0] [string match "*: sweep.dat line 101: drain current 1.5 A is out of range" [lindex $high 1]] \
        [lindex [faulty current_value tt "" 0.5] 0]
} -result {1 1 0}

test extract-24 {window settings just past their limits fail before ngspice starts} -body {
    set results {}
    foreach {name settings} {
        even     {window_points 6}
        short    {window_points 5}
        step     {vgs_range {0.56 0.64 0.0175}}
        end      {vgs_range {0.56 0.65 0.04}}
        backward {vgs_range {0.64 0.56 0.04}}
        steps    {window_steps {0.005 0.01}}
    } {
        lassign [faulty good tt [ranges_with bad_$name [dict merge $small $settings]]] status output table called
        lappend results [list $status $output $table $called]
    }
    join $results \n
} -result [join {
    {1 {finebias: window_points is 6, not an odd number} 0 0}
    {1 {finebias: a window of 5 points along each axis cannot fit order 6} 0 0}
    {1 {finebias: vgs_range step 0.0175 is not a whole multiple of the window step 0.005} 0 0}
    {1 {finebias: vgs_range '0.56 0.65 0.04' does not end on a whole step} 0 0}
    {1 {finebias: vgs_range is '0.64 0.56 0.04', not {first last step} with first <= last and step > 0} 0 0}
    {1 {finebias: window_steps is '0.005 0.01', not {vgs vbs vds}} 0 0}
} \n]

test extract-25 {a missing ngspice fails and removes an older table} -body {
    set out [file join $folder faults missing.tsv]
    write_text $out "old table\n"
    set empty [file join $folder empty]
    file mkdir $empty
    lassign [run_program env PATH=$empty [info nameofexecutable] $finebias extract tt \
        --ranges $small_ranges --out $out] status output
    list $status [string match "finebias: ngspice did not start: *" $output] [file exists $out]
} -result {1 1 0}

test extract-26 {a missing corner name is a usage error} -body {
    lassign [run_program tclsh $finebias extract --out [file join $folder none.tsv]] status output
    list $status [string match "finebias: usage: *extract CORNER*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
# Figures of the kit run at tt, 27 C, against the kit's cards: res_high_po
# has a body of 325 ohm/sq with tc1 and tc2 about tnom = 30 C and a head
# without a temperature term, the MIM cap 2 fF/um^2, and the pw2dn junction
# 0.3824 fF/um^2 at 0 V with pb and mj of benches/pw2dn.spice.

set passive_names {rl_ohms rl_ohms_per_um rg_ohms rw_ohms cin_farads well_f_per_um2 well_f_per_um mirror_gm_per_amp mirror_vsg}

# Read again, because extract-24 reuses the name table.
set kit_table {}
if {[lindex $run 0] == 0} {
    set kit_table [read_table [file join $folder tt.tsv]]
}
set sizes [::finebias::design::sizes]
set conditions [::finebias::limits::corner tt]

proc passive {name} {
    set value [comment_value $::kit_table $name]
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} good] || !$good} {
        error "$name is '$value', not a finite value above 0"
    }
    return $value
}

proc report_passive {test name found wanted} {
    puts [format "%s: %s %.6g against %.6g, %+.3f %%" $test $name $found $wanted \
        [expr {100 * ($found / $wanted - 1)}]]
}

test extract-27 {the comment line carries the nine passives as finite values above 0} -body {
    set words [regexp -all -inline {\m(?:rl_ohms|rl_ohms_per_um|rg_ohms|rw_ohms|cin_farads|well_f_per_um2|well_f_per_um|mirror_gm_per_amp|mirror_vsg)=} [lindex $kit_table 0]]
    list [lmap name $passive_names {expr {[passive $name] > 0}}] [llength $words]
} -result {{1 1 1 1 1 1 1 1 1} 9}

# The mirror's reference finger in a deck of its own: a diode at IREF over
# the reference finger count, whose gm per ampere and VSG must agree.
test extract-35 {mirror_gm_per_amp and mirror_vsg agree with a second simulation of the diode within 0.1 %} -body {
    set ranges [::finebias::design::ranges]
    set amps [expr {[dict get $conditions params iref] / double([dict get $sizes mirror_ref_fingers])}]
    set width [dict get $ranges mirror_finger_width]
    set strip [dict get $ranges diffusion_strip]
    set area [expr {$width * $strip / 2}]
    set perimeter [expr {$width + $strip}]
    set deck [file join $folder mirror.sp]
    write_text $deck [join [list "* mirror reference finger" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
        "vs s 0 1.0" \
        "x1 d d s s sky130_fd_pr__pfet_01v8_lvt w=$width l=[dict get $sizes mirror_length] nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter" \
        "i1 d 0 $amps" ".control" "op" \
        "let ratio = @m.x1.msky130_fd_pr__pfet_01v8_lvt\[gm\] / $amps" "let vsg = 1.0 - v(d)" \
        "print ratio vsg" ".endc" ".end"] \n]\n
    lassign [run_program sh -c "cd '$folder' && ngspice -b mirror.sp"] status log
    if {![regexp -line {^ratio = (\S+)} $log -> ratio] || ![regexp -line {^vsg = (\S+)} $log -> vsg]} {
        error "the second simulation printed no ratio or vsg"
    }
    report_passive extract-35 mirror_gm_per_amp [passive mirror_gm_per_amp] $ratio
    report_passive extract-35 mirror_vsg [passive mirror_vsg] $vsg
    list [expr {[relative [passive mirror_gm_per_amp] $ratio] < 1e-3}] [expr {[relative [passive mirror_vsg] $vsg] < 1e-3}]
} -result {1 1}

test extract-28 {rl_ohms is the kit's res_high_po at 27 C within 0.15 %} -body {
    set width [dict get $sizes load_width]
    set head [expr {345.8 / ($width + 0.1558)}]
    set body [expr {[::finebias::emit::poly_ohms $width [dict get $sizes load_length]] - $head}]
    set rise [expr {[dict get $conditions temp] - 30.0}]
    set wanted [expr {$body * (1 + 0.514e-3 * $rise + 0.122e-5 * $rise ** 2) + $head}]
    set found [passive rl_ohms]
    report_passive extract-28 rl_ohms $found $wanted
    expr {[relative $found $wanted] < 0.0015}
} -result 1

# The body card's sheet resistance over the width, with its temperature
# terms, is what one more micron of length adds; the head does not change.
test extract-36 {rl_ohms_per_um is the kit's body sheet over the load width at 27 C within 0.15 %} -body {
    set width [dict get $sizes load_width]
    set rise [expr {[dict get $conditions temp] - 30.0}]
    set wanted [expr {325.0 / $width * (1 + 0.514e-3 * $rise + 0.122e-5 * $rise ** 2)}]
    set found [passive rl_ohms_per_um]
    report_passive extract-36 rl_ohms_per_um $found $wanted
    list [expr {[relative $found $wanted] < 0.0015}] [comment_value $kit_table rl_length] \
        [expr {[relative $found [expr {2 * $wanted}]] > 0.4}]
} -result [list 1 [::finebias::emit::number [dict get $sizes load_length]] 1]

test extract-29 {cin_farads is 2 fF/um^2 of the drawn area within 2 %} -body {
    set wanted [expr {2e-15 * [dict get $sizes cin_width] * [dict get $sizes cin_length]}]
    set found [passive cin_farads]
    report_passive extract-29 cin_farads $found $wanted
    expr {[relative $found $wanted] < 0.02}
} -result 1

test extract-30 {well_f_per_um2 is the card's area capacitance reverse biased by vdd within 1 %} -body {
    set wanted [expr {0.3824e-15 * (1 + [dict get $conditions vdd] / 0.58758) ** -0.33982}]
    set found [passive well_f_per_um2]
    report_passive extract-30 well_f_per_um2 $found $wanted
    expr {[relative $found $wanted] < 0.01}
} -result 1

test extract-31 {a log without its rl_ohms line leaves no table} -body {
    faulty no_passive
} -result {1 {finebias: ngspice at corner tt printed no single rl_ohms} 0 1}

test extract-32 {a log with its rl_ohms line twice leaves no table} -body {
    faulty twice_passive
} -result {1 {finebias: ngspice at corner tt printed no single rl_ohms} 0 1}

test extract-33 {an rl_ohms of nan leaves no table} -body {
    faulty bad_passive
} -result {1 {finebias: ngspice at corner tt printed rl_ohms = nan, not a finite value above 0} 0 1}

test extract-34 {a negative cin_farads leaves no table} -body {
    faulty negative_passive
} -match glob -result {1 {finebias: ngspice at corner tt printed cin_farads = -*e-12, not a finite value above 0} 0 1}

file delete -force $folder
cleanupTests
