# ============================================================================
# reduce.tcl    time-constant reduction of an extracted RC netlist
# ============================================================================

namespace eval ::finebias::reduce {
    variable most_branches 200   ;# a node with more resistors than this is kept
    variable weakest       1e-3  ;# of the smaller of its two nodes' conductance
}

# A SPICE value with an optional scale suffix, or an error naming the line.
proc ::finebias::reduce::value {text where} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnumk])$} $text -> number suffix]
        && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "$where: '$text' is not a value"
}

# Read a flat netlist of one subcircuit: its header, device lines, and the
# resistors and capacitors as node pair -> total conductance or capacitance.
proc ::finebias::reduce::read_netlist {path} {
    if {![file readable $path]} {
        error "$path: no such netlist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map {"\n+" " "} $text]

    set header ""
    set devices {}
    set elements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        regsub {\s\$.*$} $line "" line
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq "" || [string index $line 0] eq "*"} { continue }
        switch -regexp -- [string tolower [lindex $fields 0]] {
            {^\.subckt$} {
                if {$header ne ""} { error "$where: a second .subckt" }
                set header $fields
            }
            {^\.ends$} {}
            {^r} {
                if {[llength $fields] != 4} { error "$where: a resistor has [llength $fields] fields, not 4" }
                lassign $fields name a b ohms
                set ohms [value $ohms $where]
                if {$ohms <= 0} { error "$where: resistor $name is $ohms ohm" }
                if {$a ne $b} { lappend elements [list g $a $b [expr {1.0 / $ohms}]] }
            }
            {^c} {
                if {[llength $fields] != 4} { error "$where: a capacitor has [llength $fields] fields, not 4" }
                lassign $fields name a b farads
                set farads [value $farads $where]
                if {$farads < 0} { error "$where: capacitor $name is $farads F" }
                if {$a ne $b} { lappend elements [list c $a $b $farads] }
            }
            {^x} { lappend devices $line }
            default { error "$where: cannot read '[lindex $fields 0]'" }
        }
    }
    if {$header eq ""} {
        error "$path: no .subckt"
    }
    return [tables [dict create header $header devices $devices elements $elements]]
}

# The tables of node pair -> total conductance and capacitance from the
# netlist's elements, each a list {kind a b value} of kind g or c.  They are
# taken in rising value, so that the sums and the order of the nodes follow
# the values rather than the order of the lines.
proc ::finebias::reduce::tables {netlist} {
    set conductance [dict create]
    set capacitance [dict create]
    foreach element [lsort -real -index 3 [dict get $netlist elements]] {
        lassign $element kind a b value
        if {$kind eq "g"} {
            add conductance $a $b $value
        } else {
            add capacitance $a $b $value
        }
    }
    dict set netlist conductance $conductance
    dict set netlist capacitance $capacitance
    return $netlist
}

# The elements of a netlist's tables, each node pair once.
proc ::finebias::reduce::elements_of {netlist} {
    set elements {}
    foreach {kind table} {g conductance c capacitance} {
        foreach {a b value} [pairs [dict get $netlist $table]] {
            lappend elements [list $kind $a $b $value]
        }
    }
    dict set netlist elements $elements
    return $netlist
}

# ----------------------------------------------------------------------------
# Names that do not depend on the extraction run
# ----------------------------------------------------------------------------
# The extraction numbers the nodes inside a net afresh at each run and
# writes its resistors and capacitors in another order, so two runs on one
# layout give one network under different names.  ngspice follows the
# order of the lines and the names, and the block's figures moved by a few
# hundredths of a dB from one clean clone to another.  The reduction takes
# the elements in rising value and lumps in rising time constant, and the
# reduced netlist is then named and ordered here: each node other than a
# port, a net's own name or a name that the anchor gave starts from its
# net and the device terminals that it carries (the devices keep the
# extraction's order, which follows the layout), and is refined by the
# kinds, values and classes of its neighbours until no class splits.  A
# class that stays shared is split by taking out its first member and
# refining again.  The elements are then summed and kept in the order of
# the new names.
proc ::finebias::reduce::canonical {netlist} {
    set ports [lrange [dict get $netlist header] 2 end]
    set touch [dict create]
    set index 0
    foreach line [dict get $netlist devices] {
        incr index
        set terminal 0
        foreach node [lindex [device $line] 1] {
            dict lappend touch $node $index.[incr terminal]
        }
    }
    set adjacent [dict create]
    foreach node [dict keys $touch] { dict set adjacent $node {} }
    foreach element [dict get $netlist elements] {
        lassign $element kind a b value
        set text $kind[format %.6e $value]
        dict lappend adjacent $a [list $text $b]
        dict lappend adjacent $b [list $text $a]
    }
    set nodes [dict keys $adjacent]
    set fixed [dict create]
    set named [expr {[dict exists $netlist named] ? [dict get $netlist named] : {}}]
    foreach node $nodes {
        if {$node in $ports || $node in $named || [net_of $node] eq $node} { dict set fixed $node 1 }
    }

    set start [dict create]
    foreach node $nodes {
        if {[dict exists $fixed $node]} {
            dict set start $node [list = $node]
        } else {
            set places [expr {[dict exists $touch $node] ? [lsort [dict get $touch $node]] : {}}]
            dict set start $node [list [net_of $node] $places]
        }
    }
    set colour [classes $start]
    while 1 {
        set colour [refine $adjacent $colour]
        set members [dict create]
        dict for {node class} $colour { dict lappend members $class $node }
        set shared ""
        foreach class [lsort -integer [dict keys $members]] {
            if {[llength [dict get $members $class]] > 1} { set shared $class; break }
        }
        if {$shared eq ""} { break }
        set start [dict create]
        dict for {node class} $colour { dict set start $node [list $class] }
        dict set start [lindex [dict get $members $shared] 0] [list $shared apart]
        set colour [classes $start]
    }

    set names [dict create]
    foreach node $nodes {
        if {[dict exists $fixed $node]} {
            dict set names $node $node
        } else {
            dict set names $node [net_of $node]__n[dict get $colour $node]
        }
    }
    set renamed {}
    foreach element [dict get $netlist elements] {
        lassign $element kind a b value
        set a [dict get $names $a]
        set b [dict get $names $b]
        if {[string compare $a $b] > 0} { lassign [list $a $b] b a }
        lappend renamed [list $kind $a $b $value]
    }
    dict set netlist elements [lsort -index 0 [lsort -index 2 [lsort -index 1 [lsort -real -index 3 $renamed]]]]
    set devices {}
    foreach line [dict get $netlist devices] {
        lassign [device $line] name terminals model params
        set terminals [lmap node $terminals { dict get $names $node }]
        lappend devices [join [concat [list $name] $terminals [list $model] $params] " "]
    }
    dict set netlist devices $devices
    return [tables $netlist]
}

# Numbers for the distinct labels of a dict node -> label, in the labels'
# sorted order, so that equal labels share a number.
proc ::finebias::reduce::classes {labels} {
    set number [dict create]
    foreach label [lsort -unique [dict values $labels]] {
        dict set number $label [dict size $number]
    }
    set colour [dict create]
    dict for {node label} $labels { dict set colour $node [dict get $number $label] }
    return $colour
}

# Split classes by the kinds, values and classes of each node's neighbours
# until the count of classes stops growing.
proc ::finebias::reduce::refine {adjacent colour} {
    set count [llength [lsort -unique [dict values $colour]]]
    while 1 {
        set labels [dict create]
        dict for {node around} $adjacent {
            set seen [lsort [lmap pair $around { list [lindex $pair 0] [dict get $colour [lindex $pair 1]] }]]
            dict set labels $node [list [dict get $colour $node] $seen]
        }
        set next [classes $labels]
        set grown [llength [lsort -unique [dict values $next]]]
        set colour $next
        if {$grown == $count} { return $colour }
        set count $grown
    }
}

# Add to a symmetric table of node -> node -> value.
proc ::finebias::reduce::add {tableName a b amount} {
    upvar 1 $tableName table
    foreach {from to} [list $a $b $b $a] {
        if {[dict exists $table $from $to]} {
            dict set table $from $to [expr {[dict get $table $from $to] + $amount}]
        } else {
            dict set table $from $to $amount
        }
    }
}

proc ::finebias::reduce::drop {tableName node} {
    upvar 1 $tableName table
    if {![dict exists $table $node]} { return }
    foreach other [dict keys [dict get $table $node]] {
        dict unset table $other $node
    }
    dict unset table $node
}

# Nodes that a device or the subcircuit's ports name, and the node that
# bears each net's own name, which benches may probe; these stay.
proc ::finebias::reduce::kept {netlist} {
    set keep [dict create]
    foreach port [lrange [dict get $netlist header] 2 end] { dict set keep $port 1 }
    foreach node [dict keys [dict get $netlist conductance]] {
        if {[net_of $node] eq $node} { dict set keep $node 1 }
    }
    foreach line [dict get $netlist devices] {
        foreach node [lindex [device $line] 1] { dict set keep $node 1 }
    }
    return $keep
}

# Remove each resistor whose conductance is under 'weakest' of the total
# conductance at either end; the extraction's meshes hold many of them,
# tera-ohms beside ohms.
proc ::finebias::reduce::prune {netlist} {
    variable weakest
    set g [dict get $netlist conductance]
    set totals [dict create]
    dict for {node branches} $g {
        set sum 0.0
        dict for {other value} $branches { set sum [expr {$sum + $value}] }
        dict set totals $node $sum
    }
    set pruned [expr {[dict exists $netlist pruned] ? [dict get $netlist pruned] : 0}]
    foreach {a b value} [pairs $g] {
        if {$value < $weakest * min([dict get $totals $a], [dict get $totals $b])} {
            dict unset g $a $b
            dict unset g $b $a
            incr pruned
        }
    }
    dict set netlist conductance $g
    dict set netlist pruned $pruned
    return $netlist
}

# Eliminate every other node whose time constant, its capacitance over its
# conductance, is under tau seconds.  Its resistors become the star-mesh
# equivalent among its neighbours, which is exact at DC, and its capacitors
# are shared among the same neighbours in proportion to their conductance.
# Nodes are taken in rounds of a rising limit on their resistor count, which
# comes near a least-degree order and keeps the fill-in small.
proc ::finebias::reduce::ticer {netlist tau} {
    variable most_branches
    set keep [kept $netlist]
    set g [dict get $netlist conductance]
    set c [dict get $netlist capacitance]
    set removed [expr {[dict exists $netlist removed] ? [dict get $netlist removed] : 0}]
    foreach limit [list 1 2 3 4 6 8 12 16 24 32 48 64 96 128 $most_branches] {
        while 1 {
            set done 0
            foreach node [dict keys $g] {
                if {[dict exists $keep $node] || ![dict exists $g $node]} { continue }
                set branches [dict get $g $node]
                if {[dict size $branches] > $limit} { continue }
                set total 0.0
                dict for {other value} $branches { set total [expr {$total + $value}] }
                set caps [expr {[dict exists $c $node] ? [dict get $c $node] : {}}]
                set farads 0.0
                dict for {other value} $caps { set farads [expr {$farads + $value}] }
                if {$farads > $tau * $total} { continue }

                set neighbours [dict keys $branches]
                for {set i 0} {$i < [llength $neighbours]} {incr i} {
                    set a [lindex $neighbours $i]
                    set ga [dict get $branches $a]
                    for {set j [expr {$i + 1}]} {$j < [llength $neighbours]} {incr j} {
                        set b [lindex $neighbours $j]
                        add g $a $b [expr {$ga * [dict get $branches $b] / $total}]
                    }
                    dict for {other value} $caps {
                        if {$other ne $a} {
                            add c $a $other [expr {$value * $ga / $total}]
                        }
                    }
                }
                drop g $node
                drop c $node
                incr removed
                incr done
            }
            if {$done == 0} { break }
        }
    }
    dict set netlist conductance $g
    dict set netlist capacitance $c
    dict set netlist removed $removed
    return $netlist
}

# The net of an extracted node: NET__labelNxtM from the sign-off, NET.tM
# from Magic (written out as NET__tM), or the plain name.
proc ::finebias::reduce::net_of {node} {
    regexp {^(.*?)(__|\.)} $node -> node
    return $node
}

# A device line as name, nodes, model and parameters.
proc ::finebias::reduce::device {line} {
    set fields [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $fields *=*]
    if {$first < 0} { set first [llength $fields] }
    return [list [lindex $fields 0] [lrange $fields 1 [expr {$first - 2}]] \
        [lindex $fields [expr {$first - 1}]] [lrange $fields $first end]]
}

# Join the terminals of parallel fingers: devices of one model and size
# whose terminals lie on the same nets have their nodes joined terminal by
# terminal (drain and source taken in net order).  This assumes that the
# fingers of a device share their current evenly, which the extraction would
# otherwise resolve through every finger's own contacts.  A port keeps its
# name.
proc ::finebias::reduce::join_fingers {netlist} {
    set ports [lrange [dict get $netlist header] 2 end]
    set groups [dict create]
    foreach line [dict get $netlist devices] {
        lassign [device $line] name nodes model params
        set size [lsort [lsearch -all -inline -regexp $params {(?i)^(w|l|nf)=}]]
        if {[llength $nodes] == 4 && [string compare [net_of [lindex $nodes 0]] [net_of [lindex $nodes 2]]] > 0} {
            set nodes [list [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0] [lindex $nodes 3]]
        }
        set key [list $model $size [lmap node $nodes { net_of $node }]]
        dict lappend groups $key $nodes
    }
    set target [dict create]
    dict for {key members} $groups {
        set width [llength [lindex $members 0]]
        for {set p 0} {$p < $width} {incr p} {
            set column [lmap nodes $members { lindex $nodes $p }]
            set keep [lindex $column 0]
            foreach node $column {
                if {$node in $ports} { set keep $node }
            }
            while {[dict exists $target $keep]} { set keep [dict get $target $keep] }
            foreach node $column {
                while {[dict exists $target $node]} { set node [dict get $target $node] }
                if {$node ne $keep && $node ni $ports} { dict set target $node $keep }
            }
        }
    }
    set final [dict create]
    foreach node [dict keys $target] {
        set to $node
        while {[dict exists $target $to]} { set to [dict get $target $to] }
        dict set final $node $to
    }

    # Contract the joined nodes
    foreach name {conductance capacitance} {
        set merged [dict create]
        foreach {a b value} [pairs [dict get $netlist $name]] {
            if {[dict exists $final $a]} { set a [dict get $final $a] }
            if {[dict exists $final $b]} { set b [dict get $final $b] }
            if {$a ne $b} { add merged $a $b $value }
        }
        dict set netlist $name $merged
    }
    set devices {}
    foreach line [dict get $netlist devices] {
        lassign [device $line] name nodes model params
        set nodes [lmap node $nodes { expr {[dict exists $final $node] ? [dict get $final $node] : $node} }]
        lappend devices [join [concat [list $name] $nodes [list $model] $params] " "]
    }
    dict set netlist devices $devices
    dict set netlist joined [dict size $final]
    return $netlist
}

# A node that must stay but whose time constant is under tau hands its
# capacitors to the neighbour it is most strongly joined to, so that
# femtosecond nodes do not set the transient's time step.  Ports keep
# theirs, since the testbench drives them.  Nodes are taken in rising time
# constant, not in the order of their names, which the extraction gives
# afresh at each run.
proc ::finebias::reduce::lump {netlist tau} {
    set ports [lrange [dict get $netlist header] 2 end]
    set g [dict get $netlist conductance]
    set c [dict get $netlist capacitance]
    set lumped 0
    set order {}
    dict for {node branches} $g {
        if {![dict exists $c $node] || $node in $ports} { continue }
        set total 0.0
        foreach value [lsort -real [dict values $branches]] { set total [expr {$total + $value}] }
        set farads 0.0
        foreach value [lsort -real [dict values [dict get $c $node]]] { set farads [expr {$farads + $value}] }
        lappend order [list $node [expr {$farads / $total}]]
    }
    foreach item [lsort -real -index 1 [lsort -index 0 $order]] {
        set node [lindex $item 0]
        if {![dict exists $c $node]} { continue }
        set total 0.0
        set strongest ""
        set best 0.0
        dict for {other value} [dict get $g $node] {
            set total [expr {$total + $value}]
            if {$value > $best} { set best $value; set strongest $other }
        }
        set farads 0.0
        dict for {other value} [dict get $c $node] { set farads [expr {$farads + $value}] }
        if {$farads > $tau * $total} { continue }
        dict for {other value} [dict get $c $node] {
            if {$other ne $strongest} { add c $strongest $other $value }
        }
        drop c $node
        incr lumped
    }
    dict set netlist capacitance $c
    dict set netlist lumped $lumped
    return $netlist
}

# Merge MOS fingers that now sit on the same four nodes into one device of
# their summed width, finger count and diffusion, as the schematic draws a
# multi-finger device.  Drain and source may be swapped between fingers.
proc ::finebias::reduce::merge_fingers {netlist} {
    set groups [dict create]
    set order {}
    set others {}
    foreach line [dict get $netlist devices] {
        lassign [device $line] name nodes model params
        set values [dict create]
        foreach param $params {
            lassign [split $param =] key value
            dict set values [string tolower $key] $value
        }
        if {[llength $nodes] != 4 || ![string match *fet* $model] || ![dict exists $values w] || ![dict exists $values l]} {
            lappend others $line
            continue
        }
        if {[string compare [lindex $nodes 0] [lindex $nodes 2]] > 0} {
            set nodes [list [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0] [lindex $nodes 3]]
            set swapped $values
            foreach {from to} {ad as as ad pd ps ps pd} {
                if {[dict exists $values $from]} {
                    dict set swapped $to [dict get $values $from]
                } else {
                    dict unset swapped $to
                }
            }
            set values $swapped
        }
        set key [list $model $nodes [dict get $values l]]
        if {![dict exists $groups $key]} { lappend order $key }
        dict lappend groups $key [list $name $values]
    }
    set devices $others
    set merged 0
    foreach key $order {
        lassign $key model nodes length
        set members [dict get $groups $key]
        set sums [dict create w 0.0 nf 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach member $members {
            lassign $member name values
            foreach field {w ad as pd ps} {
                if {[dict exists $values $field]} {
                    dict set sums $field [expr {[dict get $sums $field] + [value [dict get $values $field] $name]}]
                }
            }
            set nf [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
            dict set sums nf [expr {[dict get $sums nf] + $nf}]
        }
        set params [list w=[format %.6g [dict get $sums w]] l=$length nf=[dict get $sums nf]]
        foreach field {ad as pd ps} {
            lappend params $field=[format %.6g [dict get $sums $field]]
        }
        lappend devices [join [concat [list [lindex $members 0 0]] $nodes [list $model] $params] " "]
        incr merged [expr {[llength $members] - 1}]
    }
    dict set netlist devices $devices
    dict set netlist merged $merged
    return $netlist
}

# One line for each node pair of a table, each pair once.
proc ::finebias::reduce::pairs {table} {
    set found {}
    dict for {a row} $table {
        dict for {b value} $row {
            if {[string compare $a $b] < 0} { lappend found $a $b $value }
        }
    }
    return $found
}

proc ::finebias::reduce::total {table} {
    set sum 0.0
    foreach {a b value} [pairs $table] { set sum [expr {$sum + $value}] }
    return $sum
}

proc ::finebias::reduce::write_netlist {netlist path words {name ""}} {
    set header [dict get $netlist header]
    if {$name ne ""} { lset header 1 $name }
    set lines [list "* generated by bin/finebias reduce; $words" [join $header " "]]
    foreach line [dict get $netlist devices] {
        lassign [device $line] device nodes model params
        lappend lines [join [concat [list $device] [lmap node $nodes { spice_name $node }] [list $model] $params] " "]
    }
    set k 0
    foreach {a b value} [pairs [dict get $netlist conductance]] {
        lappend lines [format "R%d %s %s %.6g" [incr k] [spice_name $a] [spice_name $b] [expr {1.0 / $value}]]
    }
    set k 0
    foreach {a b value} [pairs [dict get $netlist capacitance]] {
        lappend lines [format "C%d %s %s %.6g" [incr k] [spice_name $a] [spice_name $b] $value]
    }
    lappend lines ".ends" ""
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

# ngspice reads a dot in a node name as a level of hierarchy.
proc ::finebias::reduce::spice_name {node} {
    return [string map {. __} $node]
}

# Give a net's own name, which benches probe, to the node where a device of
# the given model meets the net, rather than to wherever the layout's label
# happened to sit.  The node that bore the name becomes NET__label.
proc ::finebias::reduce::anchor {netlist net model} {
    set ports [lrange [dict get $netlist header] 2 end]
    if {$net in $ports} {
        error "$net is a port, whose node the testbench drives"
    }
    set found {}
    foreach line [dict get $netlist devices] {
        lassign [device $line] name nodes kind params
        if {$kind ne $model} { continue }
        foreach node $nodes {
            if {[string equal -nocase [net_of $node] $net] && $node ni $found} { lappend found $node }
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] nodes of net $net meet a $model, not 1"
    }
    set target [lindex $found 0]
    if {$target eq $net} {
        return $netlist
    }

    # ngspice reads names without regard to case, so Magic's G is the g
    # that the benches probe.
    set everything [dict create]
    foreach table {conductance capacitance} {
        foreach node [dict keys [dict get $netlist $table]] { dict set everything [string tolower $node] 1 }
    }
    set spare ${net}__label
    set suffix 0
    while {[dict exists $everything [string tolower $spare]]} {
        set spare ${net}__label[incr suffix]
    }
    set names [dict create $target $net]
    dict lappend netlist named $spare
    foreach node [dict keys $everything] {
        if {$node eq [string tolower $net]} {
            foreach table {conductance capacitance} {
                foreach named [dict keys [dict get $netlist $table]] {
                    if {[string equal -nocase $named $net]} { dict set names $named $spare }
                }
            }
        }
    }
    foreach table {conductance capacitance} {
        set renamed [dict create]
        foreach {a b value} [pairs [dict get $netlist $table]] {
            if {[dict exists $names $a]} { set a [dict get $names $a] }
            if {[dict exists $names $b]} { set b [dict get $names $b] }
            add renamed $a $b $value
        }
        dict set netlist $table $renamed
    }
    set devices {}
    foreach line [dict get $netlist devices] {
        lassign [device $line] name nodes kind params
        set nodes [lmap node $nodes { expr {[dict exists $names $node] ? [dict get $names $node] : $node} }]
        lappend devices [join [concat [list $name] $nodes [list $kind] $params] " "]
    }
    dict set netlist devices $devices
    return $netlist
}

# Reduce a netlist and write it; returns a line of counts.
proc ::finebias::reduce::run {input output tau {name ""} {merge 0} {anchors {}}} {
    if {![string is double -strict $tau] || $tau <= 0} {
        error "the time constant is '$tau', not a number of seconds above 0"
    }
    set netlist [read_netlist $input]
    foreach pair $anchors {
        if {![regexp {^([^=]+)=([^=]+)$} $pair -> net model]} {
            error "the anchor is '$pair', not NET=MODEL"
        }
        set netlist [anchor $netlist $net $model]
    }
    set before [dict size [dict get $netlist conductance]]
    set resistors [expr {[llength [pairs [dict get $netlist conductance]]] / 3}]
    set farads [total [dict get $netlist capacitance]]
    set reduced [lump [prune [ticer [join_fingers [prune $netlist]] $tau]] $tau]
    dict set reduced merged 0
    if {$merge} {
        set reduced [merge_fingers $reduced]
    }
    set reduced [canonical [elements_of $reduced]]
    set left [expr {[llength [pairs [dict get $reduced conductance]]] / 3}]
    set kept [total [dict get $reduced capacitance]]
    file mkdir [file dirname $output]
    write_netlist $reduced $output [format "nodes under %g s removed, parallel fingers joined, from %s" \
        $tau [file tail $input]] $name
    return [format "%s: %d resistors pruned, %d of %d resistive nodes removed, %d joined, %d lumped, %d fingers merged, resistors %d to %d, capacitance %.1f of %.1f fF" \
        $output [dict get $reduced pruned] [dict get $reduced removed] $before [dict get $reduced joined] [dict get $reduced lumped] [dict get $reduced merged] $resistors $left \
        [expr {$kept * 1e15}] [expr {$farads * 1e15}]]
}

# ----------------------------------------------------------------------------
# Gate rail between the pair
# ----------------------------------------------------------------------------

# Wiring resistance between the gates of the two pair devices, the devices
# whose drain lies on one of the two nets named, with each device's finger
# gates joined.  The odd LO products at the two gates are equal and
# opposite, so each gate sees half of it to the rail's midpoint.  Gates on
# one node give 0.
proc ::finebias::reduce::pair_gate_ohms {path {drains {IFP IFN}}} {
    set netlist [read_netlist $path]
    set gates [dict create]
    foreach line [dict get $netlist devices] {
        lassign [device $line] name nodes model params
        if {[llength $nodes] != 4 || ![string match *nfet* $model]} { continue }
        foreach side $drains {
            if {[net_of [lindex $nodes 0]] eq $side || [net_of [lindex $nodes 2]] eq $side} {
                dict lappend gates $side [lindex $nodes 1]
            }
        }
    }
    foreach side $drains {
        if {![dict exists $gates $side]} {
            error "$path: no nfet with its drain on $side"
        }
    }
    lassign [lmap side $drains {lsort -unique [dict get $gates $side]}] first second
    set nets [lsort -unique [lmap node [concat $first $second] {net_of $node}]]
    if {[llength $nets] != 1} {
        error "$path: the pair's gates lie on nets [join $nets {, }], not on one"
    }

    # the rail's nodes, each side's gates joined into one
    set merged [dict create]
    foreach node $first { dict set merged $node A }
    foreach node $second {
        if {[dict exists $merged $node]} { return 0.0 }
        dict set merged $node B
    }
    set g [dict create]
    foreach {a b value} [pairs [dict get $netlist conductance]] {
        if {[net_of $a] ne $nets || [net_of $b] ne $nets} { continue }
        if {[dict exists $merged $a]} { set a [dict get $merged $a] }
        if {[dict exists $merged $b]} { set b [dict get $merged $b] }
        if {$a ne $b} { add g $a $b $value }
    }

    # nodes that reach A, with B held at zero
    set reached [dict create A 0]
    set queue {A}
    while {[llength $queue]} {
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {![dict exists $g $node]} { continue }
        foreach other [dict keys [dict get $g $node]] {
            if {$other ne "B" && ![dict exists $reached $other]} {
                dict set reached $other [dict size $reached]
                lappend queue $other
            }
        }
    }
    if {![dict exists $g B] || ![llength [lmap other [dict keys [dict get $g B]] {
            if {[dict exists $reached $other]} { set other } else { continue }}]]} {
        error "$path: no wiring joins the gates of the pair"
    }
    set size [dict size $reached]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    dict for {node row} $reached {
        set total 0.0
        dict for {other value} [dict get $g $node] {
            set total [expr {$total + $value}]
            if {[dict exists $reached $other]} {
                set column [dict get $reached $other]
                lset matrix $row $column [list [expr {[lindex $matrix $row $column 0] - $value}] 0.0]
            }
        }
        lset matrix $row $row [list [expr {[lindex $matrix $row $row 0] + $total}] 0.0]
    }
    set current [lrepeat $size {0.0 0.0}]
    lset current 0 {1.0 0.0}
    set volts [::finebias::complex::solve $matrix $current "gate rail of $path"]
    return [lindex $volts 0 0]
}
