# ============================================================================
# extract_rc.tcl    Magic's full RC extraction of both cells
# ============================================================================

# Magic keeps running after a script error, so every failure leaves by exit 1.

set root [file dirname [file dirname [file normalize [info script]]]]
set out_dir [file join $root build rc raw]

if {[catch {
    file mkdir $out_dir
    cd $out_dir
    crashbackups stop
    drc off
    foreach cell {mixer_bias mixer} {
        set gds [file join $root build gds $cell.gds]
        if {![file exists $gds]} {
            error "no $gds; run make layout first"
        }
        file delete -force $cell.spice
        gds read $gds
        load $cell
        select top cell
        flatten ${cell}_flat
        load ${cell}_flat
        select top cell
        expand

        # As the sign-off's own RC extraction: every resistor kept
        extract do local
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        extresist simplify off
        extract all
        extresist threshold 0
        extresist tolerance 1e-6
        extresist all
        ext2spice extresist on
        ext2spice -o $cell.spice
        if {![file exists $cell.spice] || [file size $cell.spice] == 0} {
            error "Magic wrote no $cell.spice"
        }
        puts "wrote [file join $out_dir $cell.spice]"
    }
} message]} {
    puts -nonewline stderr "extract_rc: $message\n"
    exit 1
}
quit -noprompt
