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

# The sign-off simulates no row on a layout that does not match its
# schematic when the cell names its own netlist, so this stands in for the
# gain entry of the fault: the faulted layout is built and extracted as the
# fault's build does, and M1's bodies must have left LOP.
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

file delete -force $folder
cleanupTests
