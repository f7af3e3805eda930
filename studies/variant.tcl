#!/usr/bin/env tclsh
# ============================================================================
# variant.tcl    design variant netlists for the studies
# ============================================================================

# tclsh studies/variant.tcl NAME [KEY VALUE ...] writes the committed design
# with the given sizes replaced to build/studies/NAME/design.tcl and emits its
# netlists beside it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root finebias design.tcl]
source [file join $root finebias emit.tcl]

proc fail {message} {
    puts -nonewline stderr "variant: $message\n"
    exit 1
}

set name [lindex $argv 0]
set changes [lrange $argv 1 end]
if {![regexp {^\w+$} $name] || [llength $changes] % 2} {
    fail "usage: variant.tcl NAME \[KEY VALUE ...\]"
}

set channel [open [file join $root design mixer.tcl] r]
set text [read $channel]
close $channel

foreach {key value} $changes {
    if {![regsub -line "^set $key\\s+\\S+" $text [format "set %-20s %s" $key $value] text]} {
        fail "design/mixer.tcl sets no $key"
    }
}

set folder [file join $root build studies $name]
file mkdir $folder
set design [file join $folder design.tcl]
set channel [open $design w]
puts -nonewline $channel "# written by studies/variant.tcl $name $changes\n$text"
close $channel

if {[catch {::finebias::emit::run $design $folder [file join $folder params.spice]} message]} {
    fail $message
}
