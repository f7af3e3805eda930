# ============================================================================
# rc_groups.test    shorting the wiring of chosen nets
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch rc_groups]
set script [file join $::project studies rc_groups.tcl]
set netlist [file join $folder in.spice]
set channel [open $netlist w]
puts $channel [join {
    "* rc"
    ".subckt mixer VDD VSS LOP"
    "X1 VSS__label1xt1 LOP__label2xt1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    "R1 VSS VSS__label1xt1 3.5"
    "R2 LOP LOP__label2xt1 26"
    "R3 VDD VDD__label3xt1 0.7"
    "C1 LOP VSS 1f"
    ".ends"} \n]
close $channel

proc shorted {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    lmap {whole name value} [regexp -all -inline -line {^(R\d) \S+ \S+ (\S+)$} $text] { list $name $value }
}

test rc-groups-1 {only resistors with both ends on the named nets are shorted} -body {
    set out [file join $folder vss_vdd.spice]
    lassign [run_program [info nameofexecutable] $script $netlist $out VSS VDD] status output
    list $status [shorted $out]
} -result {0 {{R1 1e-3} {R2 26} {R3 1e-3}}}

test rc-groups-2 {a net with no resistor, a missing netlist and no nets fail} -body {
    set results {}
    foreach arguments [list [list $netlist [file join $folder a.spice] IFP] \
        [list [file join $folder none.spice] [file join $folder b.spice] VSS] [list $netlist [file join $folder c.spice]]] {
        lappend results [lindex [run_program [info nameofexecutable] $script {*}$arguments] 0]
    }
    lappend results [file exists [file join $folder a.spice]]
} -result {1 1 1 0}

file delete -force $folder
cleanupTests
