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

file delete -force $folder
cleanupTests
