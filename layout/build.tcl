# ============================================================================
# build.tcl    draws mixer_bias and mixer from the design files
# ============================================================================
#
# Run by `make layout` as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
# from the project root.  Reads design/mixer.tcl and design/ranges.tcl and
# writes build/gds/{mixer_bias,mixer}.gds, build/mag/*.mag and
# build/layout/wells.spice.  Exits 1 on any failure.

set ::layout_root [file dirname [file dirname [file normalize [info script]]]]

proc ::layout_fail {message} {
    puts stderr "layout: $message"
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
