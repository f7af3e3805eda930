#!/usr/bin/env tclsh
# ============================================================================
# gate_source.tcl    reduced RC mixer with its gate set by a source
# ============================================================================
#
# tclsh studies/gate_source.tcl VGS IN OUT
# The replica diode and the mirror's output device are taken out of the
# reduced RC netlist IN, and VGATE holds the far end of the gate resistor
# at VGS volts above the VSS pin.  The devices are found by the nets and
# sizes that the committed schematics (cells/) give them.  The mirror's
# reference device stays, so the IREF pin keeps its path to VDD.  The
# same cut can take a resistor divider from VDD in place of VGATE.

namespace eval ::gate_source {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable source_name VGATE
}
source [file join $::gate_source::root finebias reduce.tcl]

# ----------------------------------------------------------------------------
# Committed schematics
# ----------------------------------------------------------------------------

# Instances of a schematic's one subcircuit: {name nodes model params}, the
# sizes as a dict of lower-case keys.
proc ::gate_source::instances {path} {
    set netlist [::finebias::reduce::read_netlist $path]
    set ports [lrange [dict get $netlist header] 2 end]
    set found {}
    foreach line [dict get $netlist devices] {
        lassign [::finebias::reduce::device $line] name nodes model params
        set sizes [dict create]
        foreach param $params {
            if {[regexp {^(\w+)=(\S+)$} $param -> key value]} {
                dict set sizes [string tolower $key] $value
            }
        }
        lappend found [list $name $nodes $model $sizes]
    }
    return [list $ports $found]
}

proc ::gate_source::same {first second} {
    return [string equal -nocase $first $second]
}

# The committed bias network: the replica's net, its model and size, the
# mirror output's model and size, and the gate resistor's model and nets.
proc ::gate_source::committed {mixer_path bias_path} {
    lassign [instances $mixer_path] ports devices
    lassign [instances $bias_path] bias_ports bias_devices
    set ground [lindex $ports 1]

    set calls [lsearch -all -inline -index 2 $devices mixer_bias]
    if {[llength $calls] != 1} {
        error "$mixer_path: [llength $calls] instances of mixer_bias, not one"
    }
    set output_port [lindex $bias_ports end]
    set replica_net [lindex $calls 0 1 end]

    set replicas {}
    set resistors {}
    foreach device $devices {
        lassign $device name nodes model sizes
        if {[llength $nodes] == 4 && [string match *nfet* $model] && [same [lindex $nodes 1] $replica_net]
                && [lsort [string tolower [list [lindex $nodes 0] [lindex $nodes 2]]]] eq [lsort [string tolower [list $replica_net $ground]]]} {
            lappend replicas $device
        }
        if {[llength $nodes] == 3 && [string match *res* $model] && [same [lindex $nodes 0] $replica_net]} {
            lappend resistors $device
        }
    }
    if {[llength $replicas] != 1} {
        error "$mixer_path: [llength $replicas] diode nfets from $replica_net to $ground, not one replica"
    }
    if {[llength $resistors] != 1} {
        error "$mixer_path: [llength $resistors] resistors from $replica_net, not one gate resistor"
    }

    set outputs [lmap device $bias_devices {
        expr {[llength [lindex $device 1]] == 4 && [same [lindex $device 1 0] $output_port] ? $device : [continue]}
    }]
    if {[llength $outputs] != 1} {
        error "$bias_path: [llength $outputs] devices with their drain on $output_port, not one"
    }
    return [dict create ground $ground supply [lindex $ports 0] replica_net $replica_net \
        replica [lindex $replicas 0] output [lindex $outputs 0] resistor [lindex $resistors 0]]
}

# ----------------------------------------------------------------------------
# Reduced netlist
# ----------------------------------------------------------------------------

proc ::gate_source::size_matches {committed params} {
    set sizes [dict create]
    foreach param $params {
        if {[regexp {^(\w+)=(\S+)$} $param -> key value]} {
            dict set sizes [string tolower $key] $value
        }
    }
    foreach key {w l nf} {
        if {![dict exists $committed $key]} { continue }
        if {![dict exists $sizes $key] || abs([dict get $sizes $key] - [dict get $committed $key]) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Nets of the channel terminals, lower case and sorted.
proc ::gate_source::channel {nodes} {
    return [lsort [lmap node [list [lindex $nodes 0] [lindex $nodes 2]] {string tolower [::finebias::reduce::net_of $node]}]]
}

# The reduced netlist's text with the replica and the mirror output taken
# out and the source added before .ends.
proc ::gate_source::write {vgs input output mixer_path bias_path} {
    variable source_name
    if {![string is double -strict $vgs] || $vgs <= 0.0 || $vgs >= 1.8} {
        error "VGS '$vgs' is not a gate voltage between 0 and 1.8 V"
    }
    set lines [list "* gate held by a source in place of the replica bias" \
        [format "%s @anchor@ @ground@ %.4f" $source_name $vgs]]
    set result [rewrite $input $output $mixer_path $bias_path $lines [format "gate at %.4f V" $vgs]]
    return [dict merge $result [dict create vgs $vgs]]
}

# The same cut with a res_high_po divider from VDD to VSS in place of the
# source, its middle on the gate resistor.  model is the kit's resistor
# cell and top and bottom its lengths in um.
proc ::gate_source::divider {model top bottom input output mixer_path bias_path} {
    foreach {name value} [list top $top bottom $bottom] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "the divider's $name length '$value' is not a length in um"
        }
    }
    if {![string match sky130_fd_pr__res_high_po_* $model]} {
        error "'$model' is not a res_high_po cell"
    }
    set lines [list "* gate held by a divider from VDD in place of the replica bias" \
        [format "XRDTOP @supply@ @anchor@ @ground@ %s L=%.2f" $model $top] \
        [format "XRDBOT @anchor@ @ground@ @ground@ %s L=%.2f" $model $bottom]]
    return [rewrite $input $output $mixer_path $bias_path $lines \
        [format "gate from a divider of %.2f and %.2f um of %s" $top $bottom $model]]
}

# The reduced netlist with the replica and the mirror output removed and
# lines added before .ends, where @anchor@ stands for the replica's end of
# the gate resistor, @ground@ for the VSS pin and @supply@ for the VDD pin.
proc ::gate_source::rewrite {input output mixer_path bias_path added note} {
    set bias [committed $mixer_path $bias_path]
    set net [string tolower [dict get $bias replica_net]]
    set ground [dict get $bias ground]
    lassign [dict get $bias replica] - - replica_model replica_sizes
    lassign [dict get $bias output] - - output_model output_sizes
    lassign [dict get $bias resistor] - resistor_nodes resistor_model
    set gate_net [string tolower [lindex $resistor_nodes 1]]

    if {![file readable $input]} {
        error "$input: no such netlist"
    }
    set channel [open $input r]
    set lines [split [read $channel] \n]
    close $channel

    set removed [dict create replica {} output {}]
    set anchors {}
    set ends -1
    set kept {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".ends"} {
            set ends [llength $kept]
        }
        if {[string match x* $first]} {
            lassign [::finebias::reduce::device $line] name nodes model params
            set nets [lmap node $nodes {string tolower [::finebias::reduce::net_of $node]}]
            if {[llength $nodes] == 4 && [same $model $replica_model] && [lindex $nets 1] eq $net
                    && [channel $nodes] eq [lsort [list $net [string tolower $ground]]] && [size_matches $replica_sizes $params]} {
                dict lappend removed replica $name
                continue
            }
            if {[llength $nodes] == 4 && [same $model $output_model] && $net in [channel $nodes]
                    && [size_matches $output_sizes $params]} {
                dict lappend removed output $name
                continue
            }
            if {[llength $nodes] == 3 && [same $model $resistor_model]
                    && [lsort [lrange $nets 0 1]] eq [lsort [list $gate_net $net]]} {
                lappend anchors [lindex $nodes [lsearch -exact [lrange $nets 0 1] $net]]
            }
        }
        lappend kept $line
    }
    foreach {role what} {replica "replica diode" output "mirror output device"} {
        set names [dict get $removed $role]
        if {[llength $names] != 1} {
            error "$input: [llength $names] devices match the $what, not one"
        }
    }
    if {[llength $anchors] != 1} {
        error "$input: [llength $anchors] gate resistors between $net and $gate_net, not one"
    }
    if {$ends < 0} {
        error "$input: no .ends"
    }

    set map [list @anchor@ [lindex $anchors 0] @ground@ $ground @supply@ [dict get $bias supply]]
    set kept [linsert $kept $ends {*}[lmap line $added {string map $map $line}]]
    set header [format "* generated by studies/gate_source.tcl: %s with %s and %s removed, %s" \
        [file tail $input] [dict get $removed replica] [dict get $removed output] $note]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel [join [linsert $kept 0 $header] \n]
    close $channel
    return [dict create replica [dict get $removed replica] output [dict get $removed output] \
        node [lindex $anchors 0]]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts -nonewline stderr "gate_source: usage: gate_source.tcl VGS IN OUT\n"
        exit 1
    }
    lassign $argv vgs input output
    set cells [file join $::gate_source::root cells]
    if {[catch {::gate_source::write $vgs $input $output [file join $cells mixer.spice] [file join $cells mixer_bias.spice]} result]} {
        puts -nonewline stderr "gate_source: $result\n"
        exit 1
    }
    puts [format "%s: %s at %.4f V on %s, replica %s and mirror output %s removed" $output \
        $::gate_source::source_name $vgs [dict get $result node] [dict get $result replica] [dict get $result output]]
}
