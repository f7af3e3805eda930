# ============================================================================
# lowv_lib.tcl    low-supply bias figures and limiting mechanisms
# ============================================================================

namespace eval ::lowv {
    variable pin_floor      0.15   ;# V, the iref_compliance rows
    variable mirror_floor   0.90   ;# replica current at the supply over that at 1.0 V
    variable drain_floor    0.10   ;# V, the coefficient tables' lowest drain voltage
    variable level_names    {nominal_vb nominal_gate nominal_mirror static_vb static_gate static_mirror static_iref static_drain}
    variable cycle_names    {v(ifp) v(ifn) v(iref)}
}

# ----------------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------------

# Columns of a wrdata file written with wr_singlescale and wr_vecnames, as a
# dict of name to list.  Every named column must be present and every row
# whole and numeric.  Lines that start with # are skipped.
proc ::lowv::read_columns {path names} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set lines {}
    foreach line [split [string trim [read $channel]] \n] {
        if {![string match #* $line]} {
            lappend lines $line
        }
    }
    close $channel
    if {[llength $lines] < 2} {
        error "$path: no rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no column $name"
        }
        dict set columns $name {}
        set where($name) $index
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: line $number has [llength $fields] fields, not [llength $header]"
        }
        foreach name $names {
            set value [lindex $fields $where($name)]
            if {![string is double -strict $value]} {
                error "$path: line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

# Mean and least of both drains over the LO window, and the mean IREF pin.
proc ::lowv::cycle_figures {columns} {
    set drains [concat [dict get $columns v(ifp)] [dict get $columns v(ifn)]]
    if {[llength [dict get $columns v(ifp)]] < 2} {
        error "the LO window holds fewer than two samples"
    }
    set sum 0.0
    foreach value $drains {
        set sum [expr {$sum + $value}]
    }
    set pin 0.0
    foreach value [dict get $columns v(iref)] {
        set pin [expr {$pin + $value}]
    }
    return [dict create \
        drain_dc [expr {$sum / [llength $drains]}] \
        drain_min [tcl::mathfunc::min {*}$drains] \
        v_iref [expr {$pin / [llength [dict get $columns v(iref)]]}]]
}

# Figures of one run from its levels (operating points) and LO window.
proc ::lowv::figures {levels cycle} {
    foreach name {nominal_mirror static_mirror nominal_vb static_vb} {
        set $name [lindex [dict get $levels $name] 0]
    }
    if {!($nominal_mirror > 0.0)} {
        error "the mirror gives no current at 1.0 V ($nominal_mirror A)"
    }
    set figures [cycle_figures $cycle]
    dict set figures mirror_ua [expr {1e6 * $static_mirror}]
    dict set figures mirror_1v0_ua [expr {1e6 * $nominal_mirror}]
    dict set figures mirror_fraction [expr {$static_mirror / $nominal_mirror}]
    dict set figures vgs [lindex [dict get $levels static_gate] 0]
    dict set figures vgs_1v0 [lindex [dict get $levels nominal_gate] 0]
    dict set figures replica_vgs $static_vb
    dict set figures replica_vgs_1v0 $nominal_vb
    return $figures
}

# ----------------------------------------------------------------------------
# Mechanisms
# ----------------------------------------------------------------------------

# Every mechanism past its threshold, in the order reference, mirror, drain.
proc ::lowv::mechanisms {figures} {
    variable pin_floor
    variable mirror_floor
    variable drain_floor
    foreach name {v_iref mirror_fraction drain_min} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "no figure $name"
        }
    }
    set found {}
    if {[dict get $figures v_iref] < $pin_floor} {
        lappend found reference
    }
    if {[dict get $figures mirror_fraction] < $mirror_floor} {
        lappend found mirror
    }
    if {[dict get $figures drain_min] < $drain_floor} {
        lappend found drain
    }
    return $found
}

# The mechanism that limits the gain: the drain when the pair leaves
# saturation over the LO cycle, else a starved mirror, else none.  The
# reference alone moves only the IREF pin, because the bench's source
# holds the reference current below ground.
proc ::lowv::gain_limit {mechanisms} {
    foreach name {drain mirror} {
        if {$name in $mechanisms} {
            return $name
        }
    }
    return none
}

# The corner of the least value of one figure, from a dict of corner to
# figures.
proc ::lowv::least {corners name} {
    set worst ""
    dict for {corner figures} $corners {
        if {![dict exists $figures $name]} {
            error "corner $corner has no figure $name"
        }
        set value [dict get $figures $name]
        if {$worst eq "" || $value < $least} {
            set worst $corner
            set least $value
        }
    }
    if {$worst eq ""} {
        error "no corners"
    }
    return [list $worst $least]
}
