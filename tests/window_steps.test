# ============================================================================
# window_steps.test    table comparison of the window steps study
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project studies window_steps.tcl]

set folder [scratch window_steps]

# A table file with the extractor's layout: a comment, the columns, the rows.
proc table_file {name rows {columns {vgs vbs vds id K1_gm K2_gm}}} {
    set path [file join $::folder $name.tsv]
    set channel [open $path w]
    puts $channel "# table $name"
    puts $channel [join $columns \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
    return $path
}

proc table {name rows} {
    ::window_steps::read_table [table_file $name $rows]
}

set points {{0.4 -0.4 0.1 1e-10} {0.6 0 0.5 1e-6} {0.8 0.4 1 1e-4}}

# Three rows at the points above with the given K1_gm and K2_gm.
proc rows {pairs} {
    lmap point $::points pair $pairs {concat $point $pair}
}

set reference [table reference [rows {{1.0 2.0} {1.0 2.0} {1.0 2.0}}]]

# ----------------------------------------------------------------------------
# Worst change
# ----------------------------------------------------------------------------

test window_steps-1 {a table reads as its columns and rows of numbers} -body {
    set table [table read [rows {{1.0 2.0} {1.5 2.5} {3.0 -4.0}}]]
    list [lindex $table 0] [llength [lindex $table 1]] [::window_steps::point $table 2] \
        [::window_steps::value $table 1 K2_gm]
} -result {{vgs vbs vds id K1_gm K2_gm} 3 {0.8 0.4 1} 2.5}

test window_steps-2 {the larger of two changes is found in either row order} -body {
    set first [table first [rows {{1.02 2.0} {1.01 2.0} {1.0 2.0}}]]
    set last [table last [rows {{1.01 2.0} {1.0 2.0} {1.02 2.0}}]]
    list [::window_steps::worst_change $reference $first K1_gm] \
        [::window_steps::worst_change $reference $last K1_gm]
} -match glob -result {{0.020000000000000* K1_gm 0} {0.020000000000000* K1_gm 2}}

test window_steps-3 {the larger of two changes is found in either column order} -body {
    set measured [table columns [rows {{1.01 2.0} {1.0 2.04} {1.0 2.0}}]]
    list [lrange [::window_steps::worst_change $reference $measured {K1_gm K2_gm}] 1 2] \
        [lrange [::window_steps::worst_change $reference $measured {K2_gm K1_gm}] 1 2]
} -result {{K2_gm 1} {K2_gm 1}}

test window_steps-4 {a change just past 0.1 % is reported above it, one just inside below} -body {
    set past [table past [rows {{1.00101 2.0} {1.0 2.0} {1.0 2.0}}]]
    set inside [table inside [rows {{0.99901 2.0} {1.0 2.0} {1.0 2.0}}]]
    set above [lindex [::window_steps::worst_change $reference $past K1_gm] 0]
    set below [lindex [::window_steps::worst_change $reference $inside K1_gm] 0]
    list [expr {$above > 1e-3}] [::window_steps::percent $above] \
        [expr {$below < 1e-3}] [::window_steps::percent $below]
} -result {1 {0.101 %} 1 {0.099 %}}

test window_steps-5 {the row of the least worst change is found in either row order} -body {
    set first [table least_first [rows {{1.001 2.0} {1.02 2.0} {1.0 2.06}}]]
    set last [table least_last [rows {{1.0 2.06} {1.02 2.0} {1.001 2.0}}]]
    list [lindex [::window_steps::least_row $reference $first {K1_gm K2_gm}] 1] \
        [lindex [::window_steps::least_row $reference $last {K1_gm K2_gm}] 1]
} -result {0 2}

test window_steps-6 {a row just over 3 times every other row's change dominates, one just under does not} -body {
    set over [table over [rows {{1.0301 2.0} {1.0 2.02} {1.01 2.0}}]]
    set under [table under [rows {{1.01 2.0} {1.0 2.02} {1.0 2.0598}}]]
    list [::window_steps::dominant_row $reference $over {K1_gm K2_gm}] \
        [::window_steps::dominant_row $reference $under {K1_gm K2_gm}] \
        [format %.4f [lindex [::window_steps::change_ratio $reference $under {K1_gm K2_gm}] 1]]
} -result {0 -1 2.9900}

test window_steps-7 {the worst point is left out on request} -body {
    set measured [table skip [rows {{1.05 2.0} {1.0 2.0} {1.02 2.0}}]]
    list [lindex [::window_steps::worst_change $reference $measured K1_gm] 2] \
        [lindex [::window_steps::worst_change $reference $measured K1_gm {0}] 2]
} -result {0 2}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test window_steps-8 {a missing table fails} -body {
    list [catch {::window_steps::read_table [file join $folder none.tsv]} message] \
        [string match "*none.tsv: no such table" $message]
} -result {1 1}

test window_steps-9 {a field that is not a number fails} -body {
    set results {}
    foreach {name field} {word x12 nan nan infinite -inf} {
        set path [table_file $name [rows [list {1.0 2.0} [list $field 2.0] {1.0 2.0}]]]
        catch {::window_steps::read_table $path} message
        lappend results [string map [list $::folder FOLDER] $message]
    }
    join $results \n
} -result [join {
    {FOLDER/word.tsv line 4: K1_gm is 'x12', not a finite number}
    {FOLDER/nan.tsv line 4: K1_gm is 'nan', not a finite number}
    {FOLDER/infinite.tsv line 4: K1_gm is '-inf', not a finite number}
} \n]

test window_steps-10 {a short row fails} -body {
    set path [table_file short [list {0.4 -0.4 0.1 1e-10 1.0 2.0} {0.6 0 0.5 1e-6 1.0}]]
    list [catch {::window_steps::read_table $path} message] [string map [list $::folder FOLDER] $message]
} -result {1 {FOLDER/short.tsv line 4 has 5 fields, not 6}}

test window_steps-11 {a table without rows fails} -body {
    list [catch {::window_steps::read_table [table_file empty {}]} message] \
        [string map [list $::folder FOLDER] $message]
} -result {1 {FOLDER/empty.tsv holds no rows}}

test window_steps-12 {tables at other points or of other lengths fail} -body {
    set moved [table moved [lreplace [rows {{1.0 2.0} {1.0 2.0} {1.0 2.0}}] 1 1 {0.6 0 0.6 1e-6 1.0 2.0}]]
    set longer [table longer [concat [rows {{1.0 2.0} {1.0 2.0} {1.0 2.0}}] {{0.9 0 1 1e-3 1.0 2.0}}]]
    list [catch {::window_steps::worst_change $reference $moved K1_gm} message] $message \
        [catch {::window_steps::worst_change $reference $longer K1_gm} message] $message
} -result {1 {row 2 lies at 0.6 0 0.6 in one table and 0.6 0 0.5 in the other} 1 {the tables hold 4 and 3 rows}}

test window_steps-13 {a reference of 0, a missing column or no rows left fail} -body {
    set zero [table zero [rows {{1.0 2.0} {0.0 2.0} {1.0 2.0}}]]
    list [catch {::window_steps::worst_change $zero $reference K1_gm} message] $message \
        [catch {::window_steps::worst_change $reference $reference K3_gm} message] $message \
        [catch {::window_steps::worst_change $reference $reference K1_gm {0 1 2}} message] $message
} -result {1 {K1_gm is 0 at 0.6 0 0.5, so it has no relative change} 1 {the table has no column K3_gm} 1 {no rows are left to compare}}

file delete -force $folder
cleanupTests
