# ============================================================================
# balance.test    ground capacitance balance of the IF and LO pairs
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project finebias balance.tcl]

set folder [scratch balance]
set finebias [file join $::project bin finebias]
set rc_case [file join $::cases balance_rc.spice]

proc write_text {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A C-only netlist with plain net names, each pair joined by one coupling
# capacitor.
proc netlist {name ifp ifn lop lon {extra ""}} {
    write_text $name [join [list \
        "* $name" \
        ".subckt mixer VDD VSS RF LOP LON IFP IFN IREF" \
        "Cw0 IFP VSS $ifp" \
        "Cw1 IFN VSS $ifn" \
        "Cw2 LOP VSS $lop" \
        "Cw3 LON VSS $lon" \
        "Cw4 IFP LOP 2.4f" \
        "Cw5 IFN LON 2.4f" \
        {*}$extra \
        ".ends mixer" ""] \n]
}

proc balance {path} {
    run_program [info nameofexecutable] $::finebias balance $path
}

proc femtofarads {totals} {
    set values {}
    dict for {name figures} $totals {
        lappend values $name [format %.3f [expr {[dict get $figures ground] * 1e15}]] \
            [format %.3f [expr {[dict get $figures coupling] * 1e15}]]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

test balance-1 {values with and without SPICE suffixes} -body {
    lmap value {2.9e-14 2.9E-14 29f 29F .029p 2.9e-5n 2.9e-8u 2.9e-11m 29e-15 +29e-15} {
        format %.4g [::finebias::balance::farads $value]
    }
} -result {2.9e-14 2.9e-14 2.9e-14 2.9e-14 2.9e-14 2.9e-14 2.9e-14 2.9e-14 2.9e-14 2.9e-14}

test balance-2 {garbled values are refused} -body {
    lmap value {2.9x 2meg abc 1e {} 2.9e-14f5 -1f {c_wire}} {
        catch {::finebias::balance::farads $value}
    }
} -result {1 1 1 1 1 1 1 1}

test balance-3 {subnodes belong to the net before __label, and case is kept} -body {
    lmap node {LOP__label0xn155 VSS__label2xn12 IFN__label3xt9 g vb__label6xt4 IFP} {
        ::finebias::balance::net $node
    }
} -result {LOP VSS IFN g vb IFP}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

test balance-4 {per-net sums of the RC case match its hand count} -body {
    femtofarads [::finebias::balance::measure $rc_case {IFP IFN LOP LON}]
} -result {IFP 23.400 3.750 IFN 23.200 1.500 LOP 6.800 6.400 LON 6.900 9.500}

test balance-5 {the RC case is reported and met} -body {
    balance $rc_case
} -result [list 0 [join {
    {net     ground fF  coupling fF}
    {IFP        23.400        3.750}
    {IFN        23.200        1.500}
    {LOP         6.800        6.400}
    {LON         6.900        9.500}
    {if_balance_pct 0.86 (IFP 23.4 fF, IFN 23.2 fF, larger IFP)}
    {lo_balance_pct 1.47 (LOP 6.8 fF, LON 6.9 fF, larger LON)}
    {balance met}} \n]]

test balance-6 {the larger capacitance is found in either order} -body {
    set found {}
    foreach {name values} {
        ifp_larger {21f 20f 6.8f 6.8f}
        ifn_larger {20f 21f 6.8f 6.8f}
        lop_larger {20f 20f 7.1f 6.9f}
        lon_larger {20f 20f 6.9f 7.1f}
    } {
        lassign [balance [netlist $name.spice {*}$values]] status output
        lappend found $status {*}[regexp -all -inline -line {^\w+_balance_pct .*$} $output]
    }
    set found
} -result {0 {if_balance_pct 5.00 (IFP 21.0 fF, IFN 20.0 fF, larger IFP)} {lo_balance_pct 0.00 (LOP 6.8 fF, LON 6.8 fF, larger neither)}\
    0 {if_balance_pct 5.00 (IFP 20.0 fF, IFN 21.0 fF, larger IFN)} {lo_balance_pct 0.00 (LOP 6.8 fF, LON 6.8 fF, larger neither)}\
    0 {if_balance_pct 0.00 (IFP 20.0 fF, IFN 20.0 fF, larger neither)} {lo_balance_pct 2.90 (LOP 7.1 fF, LON 6.9 fF, larger LOP)}\
    0 {if_balance_pct 0.00 (IFP 20.0 fF, IFN 20.0 fF, larger neither)} {lo_balance_pct 2.90 (LOP 6.9 fF, LON 7.1 fF, larger LON)}}

# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

test balance-7 {exactly 5 % and just inside pass, just past fails, in each pair} -body {
    set found {}
    foreach {name values} {
        if_exact   {100f 1.05e-13 6.8f 6.8f}
        if_inside  {20f 20.998f 6.8f 6.8f}
        if_past    {20f 21.002f 6.8f 6.8f}
        lo_exact   {20f 20f 6.93f 6.6f}
        lo_inside  {20f 20f 7.1393f 6.8f}
        lo_past    {20f 20f 6.8f 7.1407f}
    } {
        lassign [balance [netlist $name.spice {*}$values]] status output
        lappend found $name $status [lindex [split $output \n] end]
    }
    set found
} -result {if_exact 0 {balance met} if_inside 0 {balance met} if_past 1 {balance missed}\
    lo_exact 0 {balance met} lo_inside 0 {balance met} lo_past 1 {balance missed}}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test balance-8 {a net without a ground capacitor fails} -body {
    set path [write_text no_lon.spice [join {
        ".subckt mixer VDD VSS LOP LON IFP IFN"
        "Cw0 IFP VSS 20f" "Cw1 IFN VSS 20f" "Cw2 LOP VSS 6.8f" "Cw3 LON VDD 5.5f"
        ".ends mixer" ""} \n]]
    balance $path
} -result [list 1 "finebias: [file join $folder no_lon.spice]: net LON has no capacitor to ground"]

test balance-9 {a net that is missing altogether fails} -body {
    set path [write_text no_ifn.spice [join {
        "Cw0 IFP VSS 20f" "Cw2 LOP VSS 6.8f" "Cw3 LON VSS 6.8f" ""} \n]]
    balance $path
} -result [list 1 "finebias: [file join $folder no_ifn.spice]: net IFN has no capacitor to ground"]

test balance-10 {zero ground capacitance fails} -body {
    balance [netlist zero.spice 20f 20f 0 6.8f]
} -result [list 1 "finebias: [file join $folder zero.spice]: net LOP has zero capacitance to ground"]

test balance-11 {a garbled value fails with its line} -body {
    balance [netlist garbled.spice 20f 2O.5f 6.8f 6.8f]
} -result [list 1 "finebias: [file join $folder garbled.spice] line 4: capacitor Cw1: '2O.5f' is not a capacitance"]

test balance-12 {a capacitor line with too few or too many fields fails} -body {
    list [balance [netlist short.spice 20f 20f 6.8f 6.8f {{Cw6 IFP VSS}}]] \
        [balance [netlist long.spice 20f 20f 6.8f 6.8f {{Cw6 IFP VSS 1f m=2}}]]
} -result [list \
    [list 1 "finebias: [file join $folder short.spice] line 9: capacitor Cw6 has 3 fields, not 4 (Cname node1 node2 value)"] \
    [list 1 "finebias: [file join $folder long.spice] line 9: capacitor Cw6 has 5 fields, not 4 (Cname node1 node2 value)"]]

test balance-13 {a continuation line counts toward the field count} -body {
    balance [netlist continued.spice 20f 20f 6.8f 6.8f {{Cw6 IFP} {+ VSS 1f} {+ 2f}}]
} -result [list 1 "finebias: [file join $folder continued.spice] line 9: capacitor Cw6 has 5 fields, not 4 (Cname node1 node2 value)"]

test balance-14 {a continuation with no statement above fails} -body {
    balance [write_text orphan.spice "* title\n+ IFP VSS 1f\nCw0 IFP VSS 20f\n"]
} -result [list 1 "finebias: [file join $folder orphan.spice] line 2: a continuation line with no statement above it"]

test balance-15 {an empty and a missing netlist fail} -body {
    list [balance [write_text empty.spice ""]] \
        [balance [write_text blank.spice "\n  \n"]] \
        [balance [file join $folder none.spice]]
} -result [list \
    [list 1 "finebias: [file join $folder empty.spice]: the netlist is empty"] \
    [list 1 "finebias: [file join $folder blank.spice]: the netlist is empty"] \
    [list 1 "finebias: [file join $folder none.spice]: no such netlist (signoff run signoff/mixer.toml --only pex writes it)"]]

test balance-16 {the command takes exactly one netlist} -body {
    list [lindex [run_program [info nameofexecutable] $finebias balance] 0] \
        [lindex [run_program [info nameofexecutable] $finebias balance $rc_case $rc_case] 0]
} -result {1 1}

file delete -force $folder
cleanupTests
