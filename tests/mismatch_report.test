# ============================================================================
# mismatch_report.test    Monte Carlo report from run folders
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project studies mismatch_report.tcl]

set folder [scratch mismatch_report]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run folders of three seeds at one temperature, as signoff sim leaves them.
proc sample_folders {name temperature logs} {
    set run [file join $::folder $name]
    set seed 0
    foreach log $logs {
        incr seed
        write_text [file join $run spec mismatch tt_temp_${temperature}_sample_$seed run.log] $log
    }
    return $run
}

test report-1 {mean and sample standard deviation of 2, 4, 4, 4, 5, 5, 7, 9} -body {
    lmap value [::report::statistics {2 4 4 4 5 5 7 9}] {format %.6f $value}
} -result [list 5.000000 [format %.6f [expr {sqrt(32.0 / 7)}]]]

test report-2 {a single value has no standard deviation} -body {
    list [catch {::report::statistics {3.0}} message] $message
} -result {1 {statistics need two values or more, not 1}}

test report-3 {every seed's two figures are read in seed order} -body {
    set run [sample_folders good 27 [list "mirror_pct = -1.5\noffset_mv = 2.0\n" \
        "mirror_pct = 0.5\noffset_mv = -4.0\n" "x\nmirror_pct = 1e-1\noffset_mv = 3.25e+00\n"]]
    ::report::samples $run 27 3
} -result {1 {-1.5 2.0} 2 {0.5 -4.0} 3 {1e-1 3.25e+00}}

test report-4 {a seed with no run.log fails naming it} -body {
    set run [sample_folders short 27 [list "mirror_pct = -1.5\noffset_mv = 2.0\n"]]
    list [catch {::report::samples $run 27 2} message] [string match "no run.log for seed 2 at 27 C in *" $message]
} -result {1 1}

test report-5 {a figure that is no number, or missing, fails naming the seed} -body {
    set garbled [sample_folders garbled -40 [list "mirror_pct = nan\noffset_mv = 2.0\n"]]
    set missing [sample_folders missing -40 [list "mirror_pct = 1.0\noffset_mv = 2.0\n" "mirror_pct = 1.0\n"]]
    list [catch {::report::samples $garbled -40 1} first] $first [catch {::report::samples $missing -40 2} second] $second
} -result {1 {seed 1 at -40 C printed no number mirror_pct} 1 {seed 2 at -40 C printed no number offset_mv}}

test report-6 {the commit record must be there and be a commit} -body {
    set run [file join $folder commits]
    file mkdir $run
    set missing [catch {::report::commit $run} first]
    write_text [file join $run commit] "not a hash\n"
    set garbled [catch {::report::commit $run} second]
    write_text [file join $run commit] "93065c1-dirty\n"
    list $missing $garbled $second [::report::commit $run]
} -result [list 1 1 "[file join $folder commits commit] holds 'not a hash', not a commit" 93065c1-dirty]

file delete -force $folder
cleanupTests
