# ============================================================================
# common.tcl    shared set-up of the tcltest files
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {error}

set ::project [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::project tests cases]
set ::fixtures [file join $::project tests fixtures]

# A scratch folder for one test file, removed at the end.  It lies outside
# the checkout, so a run that stops early leaves nothing to commit.
proc scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base finebias-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run a program, returning {exit status, output with stderr}.
proc run_program {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $output "" output
        }
    }
    return [list $status $output]
}

# ngspice start-up file
# Each ngspice run of the tests takes one thread and ignores any start-up
# file in HOME.
set ::env(OMP_NUM_THREADS) 1
set ::spice_init [scratch spiceinit]
set channel [open [file join $::spice_init .spiceinit] w]
puts $channel "set num_threads=1"
close $channel
unset channel
set ::env(SPICE_USERINIT_DIR) $::spice_init

proc ::tcltest::cleanupTestsHook {} {
    file delete -force $::spice_init
}
