# ============================================================================
# lo_bulk_open.test    the LO bulk fault cuts LOP off M1's wells
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch lo_bulk_open]

# Body net of each pair device (an nfet_01v8 whose gate is on G) by its
# drain net, from a reduced RC netlist.
proc bodies {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $fields 0]] || [lindex $fields 5] ne "sky130_fd_pr__nfet_01v8"} { continue }
        lassign [lmap node [lrange $fields 1 4] { string toupper [lindex [split [string map {__ " "} $node] " "] 0] }] drain gate source body
        if {$gate ne "G"} { continue }
        if {$drain eq "VSS"} { set drain $source }
        dict lappend found $drain $body
    }
    return $found
}

test lo_bulk_open-1 {the committed layout has M1's wells on LOP and M2's on LON} -body {
    set netlist [file join $::project build rc mixer.spice]
    if {![file exists $netlist]} { error "no build/rc/mixer.spice: run make rc first" }
    set found [bodies $netlist]
    list [lsort -unique [dict get $found IFP]] [lsort -unique [dict get $found IFN]]
} -result {LOP LON}

# The faulted layout, built and extracted as make rc does for a layout that
# does not match, has M1's bodies off LOP.
test lo_bulk_open-2 {under the fault M1's wells are cut off LOP and M2's stay on LON} -body {
    set copy [file join $folder copy]
    file mkdir $copy
    foreach item {Makefile bin finebias layout design cells signoff benches} {
        file copy [file join $::project $item] $copy
    }
    lassign [run_program patch -d $copy -p1 -i [file join $::project tests faults lo_bulk_open.patch]] status output
    if {$status} { error "the patch did not apply: $output" }
    lassign [run_program make -C $copy rc] status output
    if {$status} { error "make rc failed: [string range $output end-400 end]" }
    set found [bodies [file join $copy build rc mixer.spice]]
    list [expr {"LOP" in [dict get $found IFP]}] [lsort -unique [dict get $found IFN]] \
        [string match "*does not match its schematic*" $output]
} -result {0 LON 1}

# Losing M1's IF takes half the differential output, about 6 dB, at every
# corner.  The sign-off's fault entry lo_bulk_open_gain judges only the
# corners that fall under 10 dB, so the drop itself is held here on the
# figures of one sign-off run (tests/fixtures/lo_bulk_open_ci/README).
proc fixture_gains {} {
    set folder [file join $::fixtures lo_bulk_open_ci]
    set channel [open [file join $folder values.csv] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set unfaulted [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        if {$row eq "gain"} { dict set unfaulted $where $value }
    }
    set faulted [dict create]
    foreach path [glob -directory [file join $folder fault] *.post.log] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^gain_db\s*=\s*(\S+)$} $text -> value] || ![string is double -strict $value]} {
            error "$path: no gain_db"
        }
        dict set faulted [file rootname [file rootname [file tail $path]]] $value
    }
    return [list $unfaulted $faulted]
}

test lo_bulk_open-3 {under the fault the gain falls 6 +/- 1 dB at each of the 11 corners, and under 10 dB at the hot ones} -body {
    lassign [fixture_gains] unfaulted faulted
    set results [list [dict size $unfaulted] [expr {[lsort [dict keys $unfaulted]] eq [lsort [dict keys $faulted]]}]]
    set words {}
    foreach corner [dict keys $unfaulted] {
        set drop [expr {[dict get $unfaulted $corner] - [dict get $faulted $corner]}]
        lappend words "$corner [format %.2f $drop]"
        if {abs($drop - 6.0) > 1.0} { lappend results "$corner drops [format %.2f $drop] dB" }
        if {[string match *_hot $corner] && [dict get $faulted $corner] >= 10.0} { lappend results "$corner stays at or above 10 dB" }
    }
    puts "lo_bulk_open-3: drop in dB, [join $words {, }]"
    set results
} -result {11 1}

file delete -force $folder
cleanupTests
