# ============================================================================
# rc_compare.tcl    reduced RC netlist against the full one
# ============================================================================
#
# tclsh studies/rc_compare.tcl FULL.txt REDUCED.txt CORNER ...
# Each file holds what signoff sim twotone printed.  The IM3 output level
# at one input level moves by the gain change less twice the IIP3 change.

namespace eval ::rc_compare {
    variable gain_tolerance 0.1   ;# dB
    variable im3_tolerance  0.5   ;# dB
}

# corner -> {gain_db iip3_dbm} from the bench lines of one run
proc ::rc_compare::figures {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {![string match "twotone *" $line]} { continue }
        if {![regexp {^twotone (\S+)(?: vdd=1\.0)?: (.*)$} $line -> corner rest]} { continue }
        set values [dict create]
        foreach pair [split $rest ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} { dict set values $key $value }
        }
        foreach key {gain_db iip3_dbm} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "$path: the line for $corner has no number for $key"
            }
        }
        dict set found $corner [list [dict get $values gain_db] [dict get $values iip3_dbm]]
    }
    return $found
}

# Rows of corner, both gains and IIP3s and the two differences; the verdict
# and the corner of the largest gain difference.
proc ::rc_compare::compare {full reduced corners} {
    variable gain_tolerance
    variable im3_tolerance
    if {$corners eq ""} {
        error "no corners to compare"
    }
    set rows {}
    set held 1
    set worst ""
    set worst_gain -1
    foreach corner $corners {
        foreach {name table} [list full $full reduced $reduced] {
            if {![dict exists $table $corner]} {
                error "the $name run has no twotone line for $corner"
            }
        }
        lassign [dict get $full $corner] full_gain full_iip3
        lassign [dict get $reduced $corner] gain iip3
        set gain_change [expr {$gain - $full_gain}]
        set im3_change [expr {$gain_change - 2 * ($iip3 - $full_iip3)}]
        if {abs($gain_change) > $gain_tolerance || abs($im3_change) > $im3_tolerance} {
            set held 0
        }
        if {abs($gain_change) > $worst_gain} {
            set worst_gain [expr {abs($gain_change)}]
            set worst $corner
        }
        lappend rows [list $corner $full_gain $gain $full_iip3 $iip3 $gain_change $im3_change]
    }
    return [list $rows $held $worst]
}

proc ::rc_compare::main {arguments} {
    variable gain_tolerance
    variable im3_tolerance
    if {[llength $arguments] < 3} {
        error "usage: rc_compare.tcl FULL.txt REDUCED.txt CORNER ..."
    }
    lassign $arguments full_path reduced_path
    lassign [compare [figures $full_path] [figures $reduced_path] [lrange $arguments 2 end]] rows held worst
    puts [format "%-8s %10s %10s %10s %10s %8s %8s" corner full_dB reduced_dB full_dBm reduced_dBm gain_dB im3_dB]
    foreach row $rows {
        puts [format "%-8s %10.3f %10.3f %10.3f %10.3f %+8.3f %+8.3f" {*}$row]
    }
    puts "largest gain change at $worst"
    if {$held} {
        puts "reduced netlist held: gain within $gain_tolerance dB and IM3 within $im3_tolerance dB"
        return 0
    }
    puts "reduced netlist missed: gain within $gain_tolerance dB and IM3 within $im3_tolerance dB"
    return 1
}

if {[info script] eq $::argv0} {
    if {[catch {::rc_compare::main $argv} status]} {
        puts -nonewline stderr "rc_compare: $status\n"
        exit 1
    }
    exit $status
}
