# ============================================================================
# fft.test    coherent tone amplitudes of the two-tone post script
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project benches fft_lib.tcl]

set folder [scratch fft]
set script [file join $::project benches fft.tcl]

# ----------------------------------------------------------------------------
# Synthesized windows
# ----------------------------------------------------------------------------
set ::f_lo   1.39e9
set ::f_rf   1.4e9
set ::f_step 1e6
set ::two_pi [expr {2.0 * acos(-1)}]

# Tones are {column frequency amplitude phase}. The differential IF column
# "diff" puts half the amplitude on v(ifp) and half, inverted, on v(ifn).
proc write_window {path tones {start 5e-7} {length 1e-6} {points 32768}} {
    set step [expr {double($length) / $points}]
    set channel [open $path w]
    puts $channel " time                v(ifp)              v(ifn)              v(rf)"
    for {set index 0} {$index < $points} {incr index} {
        set time [expr {$start + $index * $step}]
        set positive 0.55
        set negative 0.45
        set rf 0.0
        foreach tone $tones {
            lassign $tone column frequency amplitude phase
            set value [expr {$amplitude * cos($::two_pi * $frequency * $time + $phase)}]
            switch -- $column {
                diff   { set positive [expr {$positive + $value / 2}]; set negative [expr {$negative - $value / 2}] }
                common { set positive [expr {$positive + $value}]; set negative [expr {$negative + $value}] }
                rf     { set rf [expr {$rf + $value}] }
            }
        }
        puts $channel [format " %.12e  %.12e  %.12e  %.12e" $time $positive $negative $rf]
    }
    close $channel
    return $path
}

# Mixer-like window at one RF level, with the LO strong on every column.
proc mixer_tones {rf if im3_low im3_high} {
    set f_second [expr {$::f_rf + $::f_step}]
    return [list \
        [list rf     $::f_rf                            $rf       0.3] \
        [list rf     $f_second                          $rf       1.1] \
        [list rf     $::f_lo                            0.05      0.2] \
        [list diff   $::f_lo                            0.3       0.7] \
        [list common [expr {2 * $::f_lo}]               0.2       0.1] \
        [list diff   [expr {3 * $::f_lo}]               0.02      0.4] \
        [list diff   [expr {$::f_rf - $::f_lo}]         $if       0.5] \
        [list diff   [expr {$f_second - $::f_lo}]       $if       1.5] \
        [list diff   [expr {$::f_rf + $::f_lo}]         [expr {$if / 3}] 0.9] \
        [list diff   [expr {2 * $::f_rf - $f_second - $::f_lo}] $im3_low 2.0] \
        [list diff   [expr {2 * $f_second - $::f_rf - $::f_lo}] $im3_high 2.5]]
}

proc within_db {measured expected limit} {
    return [expr {abs(20 * log10($measured / $expected)) <= $limit}]
}

# Run the post script on a folder, returning {status stdout stderr}.
proc run_post {folder {overrides {}}} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_F_LO $::f_lo SIGNOFF_F_RF $::f_rf SIGNOFF_F_STEP $::f_step]
    foreach {name value} $overrides {
        if {$value eq "unset"} { unset -nocomplain ::env($name) } else { set ::env($name) $value }
    }
    set errors [file join $folder stderr.txt]
    set status [catch {exec [info nameofexecutable] $::script 2> $errors} output]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    if {$status} { regsub {\n?child process exited abnormally$} $output "" output }
    return [list $status [string trim $output] $message]
}

proc copy_windows {name} {
    set target [file join $::folder $name]
    file delete -force $target
    file mkdir $target
    file copy [file join $::folder good window1.dat] [file join $::folder good window2.dat] $target
    return $target
}

proc rewrite {path lines} {
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc file_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

set good [file join $folder good]
file mkdir $good
write_window [file join $good window1.dat] [mixer_tones 0.019 0.1 3.2e-4 3.0e-4]
write_window [file join $good window2.dat] [mixer_tones 0.0095 0.05 4.0e-5 3.75e-5] 2.3e-6

# ----------------------------------------------------------------------------
# Tone amplitudes
# ----------------------------------------------------------------------------

test fft-1 {IF, IM3 and RF pin tones come out within 0.1 dB beside a strong LO} -body {
    set results {}
    foreach {file expected} {
        window1.dat {rf 0.019 rf_second 0.019 if 0.1 im3_low 3.2e-4 im3_high 3.0e-4}
        window2.dat {rf 0.0095 rf_second 0.0095 if 0.05 im3_low 4.0e-5 im3_high 3.75e-5}
    } {
        set tones [::fft::tones [::fft::read_window [file join $good $file]] $f_lo $f_rf $f_step]
        dict for {key value} $expected {
            lappend results [within_db [dict get $tones $key] $value 0.1]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test fft-2 {the LO does not leak into the IF or IM3 bins} -body {
    set path [write_window [file join $folder lo_only.dat] [list \
        [list diff $f_lo 0.5 0.3] [list common $f_lo 0.4 0.1] [list rf $f_lo 0.3 0.2] \
        [list diff [expr {2 * $f_lo}] 0.1 0.0] [list rf $f_rf 0.019 0.0] [list rf [expr {$f_rf + $f_step}] 0.019 0.0]]]
    set tones [::fft::tones [::fft::read_window $path] $f_lo $f_rf $f_step]
    list [expr {[dict get $tones if] < 1e-9}] [expr {[dict get $tones im3_low] < 1e-9}] \
        [expr {[dict get $tones im3_high] < 1e-9}] [within_db [dict get $tones rf] 0.019 0.01]
} -result {1 1 1 1}

test fft-3 {the post script prints the four figures from good windows} -body {
    lassign [run_post $good] status output message
    list $status [regexp -all -line {^(gain_db|iip3_dbm|if_slope|im3_slope) += -?[0-9.]+$} $output] $message
} -result {0 4 {}}

# ----------------------------------------------------------------------------
# Window grid
# ----------------------------------------------------------------------------

test fft-4 {a window that is not a whole number of 1 MHz periods fails} -body {
    set path [write_window [file join $folder short.dat] [mixer_tones 0.019 0.1 3.2e-4 3.0e-4] 5e-7 0.95e-6]
    list [catch {::fft::tones [::fft::read_window $path] $f_lo $f_rf $f_step} message] \
        [string match "*not a whole number*" $message]
} -result {1 1}

test fft-5 {a window slightly longer than 1 us fails} -body {
    set path [write_window [file join $folder long.dat] [mixer_tones 0.019 0.1 3.2e-4 3.0e-4] 5e-7 1.0001e-6]
    catch {::fft::tones [::fft::read_window $path] $f_lo $f_rf $f_step}
} -result 1

test fft-6 {a window of 2^14 points fails} -body {
    set path [write_window [file join $folder coarse.dat] [mixer_tones 0.019 0.1 3.2e-4 3.0e-4] 5e-7 1e-6 16384]
    list [catch {::fft::tones [::fft::read_window $path] $f_lo $f_rf $f_step} message] \
        [string match "*16384 points*" $message]
} -result {1 1}

test fft-7 {a window with an uneven time step fails} -body {
    set target [copy_windows uneven]
    set lines [file_lines [file join $target window1.dat]]
    set row [lindex $lines 1000]
    set time [lindex $row 0]
    lset lines 1000 [lreplace $row 0 0 [format %.12e [expr {$time + 1e-11}]]]
    rewrite [file join $target window1.dat] $lines
    lassign [run_post $target] status output message
    list $status $output [string match "*not uniform*" $message]
} -result {1 {} 1}

test fft-8 {an RF tone off the window's grid fails} -body {
    lassign [run_post $good {SIGNOFF_F_RF 1.4005e9}] status output message
    list $status $output [string match "*not on the window's frequency grid*" $message]
} -result {1 {} 1}

test fft-9 {a window whose second RF tone is missing fails} -body {
    set target [file join $folder one_tone]
    file mkdir $target
    set tones [lrange [mixer_tones 0.019 0.1 3.2e-4 3.0e-4] 0 0]
    lappend tones {*}[lrange [mixer_tones 0.019 0.1 3.2e-4 3.0e-4] 2 end]
    write_window [file join $target window1.dat] $tones
    file copy -force [file join $good window2.dat] $target
    lassign [run_post $target] status output message
    list $status $output [string match "*second RF tone*" $message]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test fft-10 {a missing window file fails with a message and no figures} -body {
    set target [copy_windows missing]
    file delete [file join $target window2.dat]
    lassign [run_post $target] status output message
    list $status $output [string match "*window2.dat: no such window file*" $message]
} -result {1 {} 1}

test fft-11 {a window file cut short fails} -body {
    set target [copy_windows truncated]
    set lines [file_lines [file join $target window1.dat]]
    rewrite [file join $target window1.dat] [lrange $lines 0 20000]
    lassign [run_post $target] status output message
    list $status $output [string match "*points, not 32768*" $message]
} -result {1 {} 1}

test fft-12 {a window file cut in the middle of a line fails} -body {
    set target [copy_windows cut_line]
    set channel [open [file join $target window2.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $target window2.dat] w]
    puts -nonewline $channel [string range $text 0 end-30]
    close $channel
    lassign [run_post $target] status output message
    list $status $output [expr {$message ne ""}]
} -result {1 {} 1}

test fft-13 {an empty window file fails} -body {
    set target [copy_windows empty]
    close [open [file join $target window1.dat] w]
    lassign [run_post $target] status output message
    list $status $output [string match "*empty window file*" $message]
} -result {1 {} 1}

test fft-14 {a value that is not a number fails} -body {
    set target [copy_windows garbled]
    set lines [file_lines [file join $target window1.dat]]
    set row [lindex $lines 500]
    lset lines 500 [lreplace $row 2 2 nan]
    rewrite [file join $target window1.dat] $lines
    lassign [run_post $target] status output message
    list $status $output [string match "*line 501 holds 'nan'*" $message]
} -result {1 {} 1}

test fft-15 {a window with other columns fails} -body {
    set target [copy_windows columns]
    set lines [file_lines [file join $target window1.dat]]
    lset lines 0 " time v(ifp) v(rf) v(ifn)"
    rewrite [file join $target window1.dat] $lines
    lassign [run_post $target] status output message
    list $status $output [string match "*header*" $message]
} -result {1 {} 1}

test fft-16 {a missing tone frequency in the environment fails} -body {
    lassign [run_post $good {SIGNOFF_F_LO unset}] status output message
    list $status $output [string match "*SIGNOFF_F_LO is not set*" $message]
} -result {1 {} 1}

test fft-17 {a tone frequency that is not a number fails} -body {
    lassign [run_post $good {SIGNOFF_F_STEP 1MHz}] status output message
    list $status $output [string match "*f_step*" $message]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# Model windows beside the block's
# ----------------------------------------------------------------------------
# The model's windows carry the block's waveforms under the model's column
# names, so every difference is 0, and the supply file gives the block
# -0.5 mA and the model -0.52 mA, 4 % more.

proc model_folder {name {supply {-0.5e-3 -0.52e-3}}} {
    set target [copy_windows $name]
    foreach index {1 2} {
        set lines [file_lines [file join $target window$index.dat]]
        lset lines 0 [string map {v(ifp) v(ifp_v) v(ifn) v(ifn_v) v(rf) v(rf_v)} [lindex $lines 0]]
        rewrite [file join $target model_window$index.dat] $lines
    }
    set lines [list " time                vsupply#branch      vsupply_v#branch"]
    foreach time {2.3e-6 2.4e-6 2.5e-6} {
        lappend lines [format " %.12e  %.12e  %.12e" $time {*}$supply]
    }
    rewrite [file join $target supply_window2.dat] $lines
    return $target
}

test fft-16 {model windows equal to the block's give zero errors, the supply ratio and the block's IF slope} -body {
    lassign [run_post [model_folder model_same]] status output message
    set found {}
    foreach name {model_gain_run_db model_iip3_run_db model_current_run_pct} {
        regexp -line "^$name += (\\S+)$" $output -> value
        lappend found [format %.4f $value]
    }
    regexp -line {^if_slope += (\S+)$} $output -> block
    regexp -line {^model_if_slope += (\S+)$} $output -> model
    list $status $found [expr {$model == $block}]
} -result {0 {0.0000 0.0000 4.0000} 1}

test fft-17 {a missing model window or a supply file without current leaves the model figures out with the reason} -body {
    set missing [model_folder model_missing]
    file delete [file join $missing model_window2.dat]
    set idle [model_folder model_idle {0.0 -0.52e-3}]
    set results {}
    foreach folder [list $missing $idle] {
        lassign [run_post $folder] status output message
        lappend results $status [regexp -all -line {^model_\w+ +=} $output] \
            [string map [list $folder FOLDER] [lindex [regexp -inline -line {^model figures not made: .*$} $output] 0]]
    }
    join $results \n
} -result [join {
    0 0 {model figures not made: FOLDER/model_window2.dat: no such window file}
    0 0 {model figures not made: a supply delivers no current (0 A and -0.00052 A)}
} \n]

test fft-18 {column means: a wrong header, a short row or a nan fails} -body {
    set results {}
    foreach {name lines} [list \
            header [list " time a b" " 0.0 1.0 2.0"] \
            short [list " time vsupply#branch vsupply_v#branch" " 0.0 1.0"] \
            nan [list " time vsupply#branch vsupply_v#branch" " 0.0 1.0 nan"]] {
        set path [file join $folder means_$name.dat]
        rewrite $path $lines
        lappend results [catch {::fft::column_means $path {vsupply#branch vsupply_v#branch}} message] [string map [list $path PATH] $message]
    }
    set path [file join $folder means_good.dat]
    rewrite $path [list " time vsupply#branch vsupply_v#branch" " 0.0 1.0 2.0" " 1.0 3.0 6.0"]
    lappend results [::fft::column_means $path {vsupply#branch vsupply_v#branch}]
    join $results \n
} -result [join {
    1 {PATH: header is 'time a b', not a scale and 'vsupply#branch vsupply_v#branch'}
    1 {PATH: line 2 has not 3 columns}
    1 {PATH: line 2 holds 'nan', not a finite number}
    {2.0 4.0}
} \n]

file delete -force $folder
cleanupTests
