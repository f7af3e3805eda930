# ============================================================================
# build.tcl    draws mixer_bias and mixer from the design files
# ============================================================================

# Magic keeps running after a script error, so every failure leaves by exit 1.

set ::layout_root [file dirname [file dirname [file normalize [info script]]]]

proc ::layout_fail {message} {
    puts -nonewline stderr "layout: $message\n"
    exit 1
}

if {[catch {
    set root $::layout_root
    source [file join $root finebias design.tcl]
    source [file join $root finebias emit.tcl]
    foreach part {lib.tcl bias.tcl mixer.tcl} {
        source [file join $root layout $part]
    }
    set sizes [::finebias::design::sizes [file join $root design mixer.tcl]]
    set ranges [::finebias::design::ranges [file join $root design ranges.tcl]]
    ::layout::build $root $sizes $ranges
} message options]} {
    ::layout_fail "[lindex [split $message \n] 0]\n[dict get $options -errorinfo]"
}
quit -noprompt
