# ============================================================================
# ports.test    the port impedance reader of the ports testbench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project benches ports_lib.tcl]

set folder [scratch ports]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A file as wrdata writes it for one complex vector at one point.
proc one_point {path frequency real imaginary {vector v(rf)}} {
    write_text $path [format " frequency %s %s \n %.12e %.12e %.12e \n" \
        $vector $vector $frequency $real $imaginary]
}

# ----------------------------------------------------------------------------
# A resistor in series with a capacitor, from ngspice and by hand
# ----------------------------------------------------------------------------
# 100 ohm in series with 1 pF at 1.4 GHz: Z = 100 - j / (2 pi f C)
# = 100 - j113.682 ohm.  A 1 A AC current into the pair makes v(rf) equal
# to Z, as the ports testbench's sources do.
test ports-1 {a resistor in series with a capacitor reads as computed by hand} -body {
    set run [file join $folder series]
    file mkdir $run
    write_text [file join $run series.sp] [join {
        "series RC"
        "IRF 0 rf DC 0 AC 1"
        "R1 rf mid 100"
        "C1 mid 0 1p"
        "RDC mid 0 1G"
        ".control"
        "set numdgt = 12"
        "set wr_singlescale"
        "set wr_vecnames"
        "ac lin 1 1.4e9 1.4e9"
        "wrdata ports_rf.dat v(rf)"
        ".endc"
        ".end"
    } \n]\n
    lassign [run_program sh -c "cd [list $run] && ngspice -b series.sp"] status output
    if {$status} { error "ngspice failed: $output" }
    lassign [dict get [::ports::read_point [file join $run ports_rf.dat] 1.4e9 {v(rf)}] v(rf)] real imaginary
    set hand [expr {-1.0 / (2.0 * acos(-1.0) * 1.4e9 * 1e-12)}]
    list [format %.2f $real] [format %.3f $imaginary] [format %.3f $hand] \
        [expr {abs($imaginary - $hand) < 1e-3 && abs($real - 100.0) < 1e-3}]
} -result {100.00 -113.682 -113.682 1}

# ----------------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------------
test ports-2 {a missing .ac file fails} -body {
    ::ports::read_point [file join $folder none.dat] 1.4e9 {v(rf)}
} -returnCodes error -match glob -result {*none.dat: no such .ac file}

test ports-3 {a garbled number fails} -body {
    set path [file join $folder garbled.dat]
    write_text $path " frequency v(rf) v(rf) \n 1.400000000000e+09 8.5e+01x -1.7e+02 \n"
    ::ports::read_point $path 1.4e9 {v(rf)}
} -returnCodes error -match glob -result {*garbled.dat: '8.5e+01x' is not a finite number}

test ports-4 {a line with a column missing fails} -body {
    set path [file join $folder short.dat]
    write_text $path " frequency v(rf) v(rf) \n 1.400000000000e+09 8.500000000000e+01 \n"
    ::ports::read_point $path 1.4e9 {v(rf)}
} -returnCodes error -match glob -result {*short.dat: the point has not 3 columns}

test ports-5 {a file at the wrong frequency fails} -body {
    set path [file join $folder wrong.dat]
    one_point $path 1.39e9 85.0 -170.0
    ::ports::read_point $path 1.4e9 {v(rf)}
} -returnCodes error -match glob -result {*wrong.dat: the point is at 1.39e+09 Hz, not 1.4e+09 Hz}

test ports-6 {a file with two points fails} -body {
    set path [file join $folder two.dat]
    write_text $path " frequency v(rf) v(rf) \n 1.4e+09 8.5e+01 -1.7e+02 \n 1.4e+09 8.5e+01 -1.7e+02 \n"
    ::ports::read_point $path 1.4e9 {v(rf)}
} -returnCodes error -match glob -result {*two.dat: 2 points, not one}

test ports-7 {a file of another vector fails} -body {
    set path [file join $folder other.dat]
    one_point $path 1.4e9 85.0 -170.0 v(lop)
    ::ports::read_point $path 1.4e9 {v(rf)}
} -returnCodes error -match glob -result {*other.dat: header is *, not 'frequency v(rf) v(rf)'}

test ports-8 {an empty file fails} -body {
    set path [file join $folder empty.dat]
    write_text $path ""
    ::ports::read_point $path 1.4e9 {v(rf)}
} -returnCodes error -match glob -result {*empty.dat: * points, not one}

test ports-9 {a run folder without the IF file fails} -body {
    set run [file join $folder run]
    file mkdir $run
    write_text [file join $run ports_rf.dat] \
        " frequency v(rf) v(rf) v(rf_v) v(rf_v) \n 1.4e+09 8.5e+01 -1.7e+02 6.3e-01 -1.77e+02 \n"
    write_text [file join $run ports_lo.dat] \
        " frequency v(lop,lon) v(lop,lon) v(lop_v,lon_v) v(lop_v,lon_v) \n 1.39e+09 1.5e+02 -4.0e+02 9.3e+01 -4.2e+02 \n"
    ::ports::read_run $run {f_rf 1.4e9 f_lo 1.39e9 f_if 1e7}
} -returnCodes error -match glob -result {*ports_if.dat: no such .ac file}

test ports-10 {a whole run folder reads port by port} -body {
    set run [file join $folder run]
    write_text [file join $run ports_if.dat] \
        " frequency v(ifp,ifn) v(ifp,ifn) v(ifp_v,ifn_v) v(ifp_v,ifn_v) \n 1.0e+07 4.28e+03 -1.34e+02 4.61e+03 -1.19e+02 \n"
    set found [::ports::read_run $run {f_rf 1.4e9 f_lo 1.39e9 f_if 1e7}]
    list [dict keys $found] [dict get $found rf block] [dict get $found lo model] [dict get $found if block]
} -result {{rf lo if} {85.0 -170.0} {93.0 -420.0} {4280.0 -134.0}}

# ----------------------------------------------------------------------------
# The model's error
# ----------------------------------------------------------------------------
# 3 - j4 against a block of 6 - j8 (magnitude 10): -30 % and +40 %.
test ports-11 {the error is signed, model minus block, in percent of the block's magnitude} -body {
    lmap value [::ports::errors_pct {6.0 -8.0} {3.0 -4.0}] {format %.3f $value}
} -result {-30.000 40.000}

test ports-12 {block and model swapped give other errors, not the same} -body {
    lmap value [::ports::errors_pct {3.0 -4.0} {6.0 -8.0}] {format %.3f $value}
} -result {60.000 -80.000}

# A block of 6 - j8 ohm (magnitude 10): a model 0.999 ohm above it in the
# real part is 9.99 % off, one 1.001 ohm above 10.01 %, each side of the
# rows' 10 % limit, and the same below in the imaginary part.
test ports-12b {models just inside and just past 10 % of the block's magnitude read so, in each part} -body {
    lmap model {{6.999 -8.0} {7.001 -8.0} {6.0 -8.999} {6.0 -9.001}} {
        lmap value [::ports::errors_pct {6.0 -8.0} $model] {format %.2f $value}
    }
} -result {{9.99 0.00} {10.01 0.00} {0.00 -9.99} {0.00 -10.01}}

test ports-12c {an .ac record with the block's column but not the model's fails} -body {
    set path [file join $folder block_only.dat]
    one_point $path 1.4e9 85.0 -170.0
    ::ports::read_point $path 1.4e9 {v(rf) v(rf_v)}
} -returnCodes error -match glob -result {*block_only.dat: header is 'frequency v(rf) v(rf)', not 'frequency v(rf) v(rf) v(rf_v) v(rf_v)'}

test ports-13 {a block of zero impedance fails} -body {
    ::ports::errors_pct {0.0 0.0} {1.0 1.0}
} -returnCodes error -result {the block's impedance is zero}


# ----------------------------------------------------------------------------
# The post script
# ----------------------------------------------------------------------------
proc post {run args} {
    set words [list env SIGNOFF_DIR=$run {*}$args tclsh [file join $::project benches ports.tcl]]
    return [run_program {*}$words]
}

test ports-14 {the post script prints the block's, the model's and the error figures of each port} -body {
    lassign [post [file join $folder run] SIGNOFF_F_RF=1.4e9 SIGNOFF_F_LO=1.39e9] status output
    list $status [regexp -line {^model_rf_re_pct\s+= -44\.3[0-9]+$} $output] \
        [regexp -line {^if_re_ohm\s+= 4280$} $output] [llength [split [string trim $output] \n]]
} -result {0 1 1 18}

test ports-15 {the post script fails without the LO frequency, with a garbled one, or without a file} -body {
    set results {}
    lappend results {*}[post [file join $folder run] SIGNOFF_F_RF=1.4e9]
    lappend results {*}[post [file join $folder run] SIGNOFF_F_RF=1.4e9 SIGNOFF_F_LO=1.39e9x]
    file delete [file join $folder run ports_lo.dat]
    lappend results {*}[post [file join $folder run] SIGNOFF_F_RF=1.4e9 SIGNOFF_F_LO=1.39e9]
    set results
} -match glob -result {1 {ports.tcl: SIGNOFF_F_LO is not set} 1 {ports.tcl: '1.39e9x' is not a frequency in Hz} 1 {ports.tcl: *ports_lo.dat: no such .ac file}}

file delete -force $folder
cleanupTests
