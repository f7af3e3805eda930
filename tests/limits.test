# ============================================================================
# limits.test    corner reader of the locked specification
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project finebias limits.tcl]

set folder [scratch limits]

proc limits_with {name text} {
    set path [file join $::folder $name.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set two_corners {
[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.0
temp    = -40
params  = {iref = 10.0e-6, c_if = 1.0e-12}

[[spec]]
name   = "gain"
figure = "twotone.gain_db"

[[corner]]
name    = "hot"
process = "ff"
vdd     = 0.9
temp    = 85
params  = {iref = 10.0e-6}
}

test limits-1 {the locked limits hold the 11 corners in order} -body {
    ::finebias::limits::corners
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}

test limits-2 {a corner gives its process, supply, temperature and parameters} -body {
    ::finebias::limits::corner tt_cold
} -result {process tt vdd 1.0 temp -40 params {lo_dbm -6.0 rf_dbm -30.0 f_lo 1.39e9 f_rf 1.4e9 f_step 1.0e6 iref 10.0e-6 c_if 1.0e-12}}

test limits-3 {a table after a corner ends it, so a spec name is no corner} -body {
    set path [limits_with two $two_corners]
    list [::finebias::limits::corners $path] [::finebias::limits::corner hot $path]
} -result {{cold hot} {process ff vdd 0.9 temp 85 params {iref 10.0e-6}}}

test limits-4 {an unknown corner fails} -body {
    list [catch {::finebias::limits::corner nokit} message] $message
} -result {1 {no corner nokit in signoff/mixer.limits.toml}}

test limits-5 {a missing limits file fails} -body {
    set path [file join $folder none.toml]
    list [catch {::finebias::limits::corners $path} message] [string match "*none.toml: no such limits file" $message]
} -result {1 1}

test limits-6 {a corner without a temperature fails} -body {
    set path [limits_with no_temp [string map {{temp    = 85} {}} $two_corners]]
    list [catch {::finebias::limits::corner hot $path} message] $message
} -result {1 {corner hot has no temp}}

test limits-7 {a temperature that is not a number fails} -body {
    set path [limits_with bad_temp [string map {{temp    = 85} {temp    = "hot"}} $two_corners]]
    list [catch {::finebias::limits::corner hot $path} message] $message
} -result {1 {corner hot: temp is 'hot', not a number}}

test limits-8 {a garbled parameter fails} -body {
    set path [limits_with bad_params [string map [list "iref = 10.0e-6\}" "iref 10.0e-6\}"] $two_corners]]
    list [catch {::finebias::limits::corner hot $path} message] $message
} -result {1 {corner hot: cannot read 'iref 10.0e-6'}}

test limits-9 {a corner without a name fails} -body {
    set path [limits_with no_name [string map {{name    = "cold"} {}} $two_corners]]
    list [catch {::finebias::limits::corners $path} message] [string match "*no_name.toml: a corner has no name" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
# Model corners and temperature interpolation
# ----------------------------------------------------------------------------

test limits-10 {a model corner takes the conditions of tt in its own process, and is not a corner of the limits} -body {
    list [::finebias::limits::model_corners] [::finebias::limits::corner sf_room] \
        [expr {"sf_room" in [::finebias::limits::corners]}]
} -result {{ss_room ff_room sf_room fs_room} {process sf vdd 1.0 temp 27 params {lo_dbm -6.0 rf_dbm -30.0 f_lo 1.39e9 f_rf 1.4e9 f_step 1.0e6 iref 10.0e-6 c_if 1.0e-12}} 0}

test limits-11 {a limits file without the corner that the model corners copy fails on a model corner} -body {
    set path [limits_with two $two_corners]
    list [catch {::finebias::limits::corner ss_room $path} message] [string match "no corner tt in *two.toml" $message]
} -result {1 1}

# The interpolated expression with temper given, evaluated by Tcl, which
# reads ?:, min and max as ngspice does.
proc at_temp {points name temp} {
    expr [string map [list temper "double($temp)"] [::finebias::limits::interpolation $points $name]]
}

test limits-12 {the interpolation gives each table's value at its temperature and a value between at 0 and 60 C, in both orders} -body {
    set points {{-40 {a 3.0 b -1.0}} {27 {a 1.0 b 2.0}} {85 {a 4.0 b 0.5}}}
    set results {}
    foreach temp {-40 27 85} index {0 1 2} {
        lappend results [expr {[at_temp $points a $temp] == [dict get [lindex $points $index 1] a]}] \
            [expr {[at_temp $points b $temp] == [dict get [lindex $points $index 1] b]}]
    }
    foreach name {a b} {
        lappend results [format %.6f [at_temp $points $name 0]] [format %.6f [at_temp $points $name 60]]
    }
    set results
} -result {1 1 1 1 1 1 1.805970 2.706897 0.791045 1.146552}

test limits-13 {outside the tables' temperatures the expression holds the end values} -body {
    set points {{-40 {a 3.0}} {27 {a 1.0}} {85 {a 4.0}}}
    list [format %.3f [at_temp $points a -41]] [format %.3f [at_temp $points a 86]]
} -result {3.000 4.000}

test limits-14 {the model's corner sets hold every process at -40, 27 and 85 C} -body {
    set sets [::finebias::limits::temperature_sets {apply {{corner} {dict create name $corner}}}]
    list [dict keys $sets] [lmap points [dict get $sets ss] {list [lindex $points 0] [dict get [lindex $points 1] name]}] \
        [::finebias::limits::temperature_range $sets]
} -result {{sf ff tt ss fs} {{-40 ss_cold} {27 ss_room} {85 ss_hot}} {-40 85}}

test limits-15 {a process at other temperatures than the rest, or a process without corners, fails} -body {
    set odd [limits_with odd [regsub {(name\s*=\s*"ff_hot"[^\[]*temp\s*=\s*)85} [read [set channel [open [::finebias::limits::default_path] r]]] {\180}]]
    close $channel
    set none [limits_with none [regsub {\[\[corner\]\]\s*name\s*=\s*"ff_hot"[^\[]*} [read [set channel [open [::finebias::limits::default_path] r]]] ""]]
    close $channel
    set reader {apply {{corner} {dict create name $corner}}}
    list [catch {::finebias::limits::temperature_sets $reader $odd} message] $message \
        [catch {::finebias::limits::temperature_sets $reader $none} message] $message
} -result {1 {process ff has corners at -40, 27, 80 C, process sf at -40, 27, 85 C} 1 {process ff has corners at -40, 27 C, process sf at -40, 27, 85 C}}

file delete -force $folder
cleanupTests
