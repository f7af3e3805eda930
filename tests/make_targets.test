# ============================================================================
# make_targets.test    dry runs of the README's make targets on a clean tree
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {design limits table} {
    source [file join $::project finebias $part.tcl]
}

set folder [scratch make_targets]

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
# A step is a command of the build, known by the lines that make -n prints
# for it (glob patterns, each line matched whole), with the steps whose
# files it reads.  <corner> stands for every corner of the limits,
# <extreme_corner> for every corner but the first (tt), <model_corner> for
# every model corner of finebias/limits.tcl, <length> for
# the committed pair length and <every_length> for each pair length of
# design/ranges.tcl.
set built {emit layout lef rc coeffs osdi views noise}
set twotone {emit layout rc coeffs osdi views}

set steps [dict create \
    emit          [list {} {
        {tclsh bin/finebias emit}}] \
    layout        [list {} {
        {magic * layout/build.tcl *}}] \
    lef           [list {layout} {
        {magic * layout/lef.tcl *}}] \
    lef_route     [list {lef} {
        {openroad -no_init -exit layout/lef_route.tcl}}] \
    rc            [list {layout} {
        {if signoff extract signoff/mixer.toml *}
        {tclsh bin/finebias reduce * build/rc/mixer_bias.spice *}
        {tclsh bin/finebias reduce * build/rc/mixer.spice *}}] \
    coeffs        [list {} {
        {tclsh bin/finebias extract <corner> --length <length> --out build/coeffs/<length>/<corner>.tsv}}] \
    coeffs_all    [list {} {
        {tclsh bin/finebias extract <corner> --length <every_length> --out build/coeffs/<every_length>/<corner>.tsv}}] \
    size          [list {coeffs_all} {
        {tclsh bin/finebias size --jobs *}}] \
    osdi          [list {} {
        {openvaf views/mixer.va -o build/views/mixer.osdi}}] \
    model_coeffs  [list {} {
        {tclsh bin/finebias extract <model_corner> --length <length> --out build/coeffs/<length>/<model_corner>.tsv}}] \
    views         [list {emit layout rc coeffs model_coeffs} {
        {tclsh bin/finebias model <corner> --out build/views/<corner>.params}
        {tclsh bin/finebias model <model_corner> --out build/views/<model_corner>.params}
        {tclsh bin/finebias model-card}}] \
    noise         [list {emit layout rc coeffs} {
        {tclsh bin/finebias noise <corner> --out build/noise/<corner>.params}
        {tclsh bin/finebias noise-sources}}] \
    tests         [list $built {
        {tclsh tests/all.tcl*}}] \
    signoff       [list $built {
        {signoff run signoff/mixer.toml*}}] \
    datasheet     [list {signoff} {
        {tclsh bin/finebias datasheet*}}] \
    balance       [list {rc} {
        {tclsh bin/finebias balance build/extracted/mixer.spice}}] \
    rc_compare    [list $twotone {
        {*signoff sim signoff/mixer.toml twotone --corner * --out build/rc/reduced/*}
        {*signoff sim signoff/mixer.toml twotone -D mixer_netlist= -D bias_netlist= * --out build/rc/full/*}
        {tclsh studies/rc_compare.tcl *}}] \
    mc            [list {emit layout rc osdi} {
        {signoff sim signoff/mixer.toml mismatch *}
        {tclsh studies/mismatch_report.tcl *}}] \
    characterise  [list {emit layout rc osdi noise} {
        {signoff sim signoff/mixer.toml noise * --out build/characterise/short *}}] \
    pair_length   [list {emit layout coeffs views} {
        {signoff sim studies/variant.toml * twotone --out build/studies/runs/pair_0p35 *}
        {signoff sim studies/variant.toml * twotone -D variant=pair_0p15 *}}] \
    well_settling [list {layout} {
        {signoff sim studies/variant.toml * well_settling --out build/studies/runs/well_1k *}
        {signoff sim studies/variant.toml * well_settling -D variant=well_20k *}}] \
    iref_diode    [list {} {
        {signoff sim studies/variant.toml * iref_diode *}}] \
    well_junction [list {emit layout coeffs views} {
        {signoff sim studies/variant.toml * twotone --out build/studies/runs/pw2dn *}
        {signoff sim studies/variant.toml * twotone_kit_junction *}}] \
    window_steps  [list {} {
        {tclsh studies/window_steps.tcl}}] \
    crossings     [list {emit layout rc coeffs osdi views} {
        {tclsh bin/finebias crossings-config}
        {signoff sim build/crossings/crossings.toml twotone supply --corner <corner>_rlow_clow --at vdd=1.0 --out *}
        {signoff sim build/crossings/crossings.toml twotone supply --corner <corner>_rlow_chigh --at vdd=1.0 --out *}
        {signoff sim build/crossings/crossings.toml twotone supply --corner <corner>_rhigh_clow --at vdd=1.0 --out *}
        {signoff sim build/crossings/crossings.toml twotone supply --corner <corner>_rhigh_chigh --at vdd=1.0 --out *}
        {signoff sim build/crossings/crossings.toml supply --corner <extreme_corner> --at vdd=0.9,1.1 --out *}
        {signoff sim build/crossings/crossings.toml mismatch --corner tt_rhigh_chigh --at temp=-40.0 --out *}
        {signoff sim build/crossings/crossings.toml mismatch --corner tt_rhigh_chigh --at temp=27.0 --out *}
        {signoff sim build/crossings/crossings.toml mismatch --corner tt_rhigh_chigh --at temp=85.0 --out *}
        {tclsh bin/finebias crossings-table build/crossings}}] \
    rc_groups     [list $twotone {
        {signoff sim signoff/mixer.toml twotone * --out build/studies/rc_groups/none *}
        {*tclsh studies/rc_groups.tcl build/rc/mixer.spice *}}] \
    model_speed   [list $twotone {
        {signoff sim signoff/mixer.toml twotone * --out build/studies/model_speed *}
        {tclsh studies/model_speed.tcl *}}] \
    iip3_vgs      [list $twotone {
        {signoff sim signoff/mixer.toml twotone * --out build/studies/iip3_vgs/block *}
        {tclsh studies/iip3_vgs.tcl sweep --jobs *}
        {tclsh studies/iip3_vgs.tcl plan}
        {tclsh studies/iip3_vgs.tcl transients --jobs *}
        {tclsh studies/iip3_vgs.tcl report *}}] \
    bias          [list $twotone {
        {tclsh studies/voltage_bias.tcl setup}
        {tclsh studies/voltage_bias.tcl tt --jobs *}
        {tclsh studies/voltage_bias.tcl runs --jobs *}
        {tclsh studies/voltage_bias.tcl report *}}]]

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
# Every make command of the README's quick start and every study that make
# studies runs, with the steps that it must print.  The steps that those
# read are added from the table above.
set targets [dict create \
    make                    {signoff} \
    {make build}            $built \
    {make lef}              {lef} \
    {make lef-route}        {lef_route} \
    {make check}            {tests signoff} \
    {make coeffs}           {coeffs} \
    {make size}             {size} \
    {make views}            {osdi views} \
    {make noise}            {noise} \
    {make characterise}     {characterise} \
    {make rc}               {rc} \
    {make rc-compare}       {rc_compare} \
    {make balance}          {balance} \
    {make mc}               {mc} \
    {make crossings}        {crossings} \
    {make datasheet}        {datasheet} \
    {make studies}          {pair_length well_settling iref_diode well_junction window_steps rc_groups model_speed} \
    {make study-pair-length}   {pair_length} \
    {make study-well-settling} {well_settling} \
    {make study-iref-diode}    {iref_diode} \
    {make study-well-junction} {well_junction} \
    {make study-window-steps}  {window_steps} \
    {make study-rc-groups}     {rc_groups} \
    {make study-model-speed}   {model_speed} \
    {make study-iip3-vgs}      {iip3_vgs} \
    {make study-bias}          {bias}]

# ----------------------------------------------------------------------------
# Checker
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The make commands in the table of the README's section 1.
proc readme_commands {text} {
    set section 0
    set commands {}
    foreach line [split $text \n] {
        if {[string match "## *" $line]} {
            set section [string match "## 1.*" $line]
            if {$section} { set seen 1 }
        }
        if {!$section || ![string match |* $line]} { continue }
        foreach {whole command} [regexp -all -inline {`(make(?: [\w-]+)*)`} $line] {
            if {$command ni $commands} { lappend commands $command }
        }
    }
    if {![info exists seen]} {
        error "README.md has no section 1"
    }
    if {![llength $commands]} {
        error "README.md names no make command in the table of section 1"
    }
    return $commands
}

# The study targets that the studies target of a Makefile names.
proc study_commands {text} {
    if {![regexp {(?n)^studies:((?:[^\n]*\\\n)*[^\n]*)} $text -> names]} {
        error "the Makefile has no studies target"
    }
    return [lmap name [regexp -all -inline {[\w-]+} $names] {list make $name}]
}

# Commands that the targets table does not cover.
proc unexpected {commands} {
    set missing {}
    foreach command $commands {
        if {![dict exists $::targets $command]} { lappend missing $command }
    }
    return $missing
}

# A copy of the checkout's tracked files, without build/.
proc clean_tree {destination} {
    lassign [run_program git -C $::project ls-files -z] status listing
    if {$status} {
        error "git ls-files fails in $::project: $listing"
    }
    set paths [lsearch -all -inline -not -exact [split $listing \0] ""]
    if {![llength $paths]} {
        error "git lists no files in $::project"
    }
    file delete -force $destination
    foreach path $paths {
        set source [file join $::project $path]
        if {![file exists $source]} { continue }
        file mkdir [file dirname [file join $destination $path]]
        file copy $source [file join $destination $path]
    }
    if {[file exists [file join $destination build]]} {
        error "$destination holds a build folder"
    }
    return $destination
}

# make -n in a tree, with no make settings of a calling make.  Returns
# {exit status, output}.
proc dry_run {tree command {unset {}}} {
    set words [list env]
    foreach name [concat {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES GNUMAKEFLAGS MAKEFILES} $unset] {
        lappend words -u $name
    }
    return [run_program {*}$words make --no-print-directory -n -C $tree {*}[lrange $command 1 end]]
}

# Patterns of a step with the corners and lengths put in.
proc expand {patterns} {
    set corners [::finebias::limits::corners]
    set length [format %g [dict get [::finebias::design::sizes] pair_length]]
    set lengths [lmap value [dict get [::finebias::design::ranges] pair_lengths] {format %g $value}]
    set out {}
    foreach pattern $patterns {
        set forms [list $pattern]
        foreach {key values} [list <corner> $corners <extreme_corner> [lrange $corners 1 end] \
                <model_corner> [::finebias::limits::model_corners] \
                <length> [list $length] <every_length> $lengths] {
            if {[string first $key $pattern] < 0} { continue }
            set forms [concat {*}[lmap form $forms {
                lmap value $values {string map [list $key $value] $form}
            }]]
        }
        lappend out {*}$forms
    }
    return $out
}

# The steps wanted and every step that they read, in table order.
proc closure {wanted} {
    set found {}
    set waiting $wanted
    while {[llength $waiting]} {
        set waiting [lassign $waiting step]
        if {![dict exists $::steps $step]} {
            error "no step $step in the table"
        }
        if {$step in $found} { continue }
        lappend found $step
        lappend waiting {*}[lindex [dict get $::steps $step] 0]
    }
    set ordered {}
    foreach step [dict keys $::steps] {
        if {$step in $found} { lappend ordered $step }
    }
    return $ordered
}

# Problems of a dry run's output: every step wanted or read must print each
# of its lines exactly once, and after every line of the steps it reads.
proc output_problems {output wanted} {
    set lines [split $output \n]
    set problems {}
    set first [dict create]
    set last [dict create]
    foreach step [closure $wanted] {
        foreach pattern [expand [lindex [dict get $::steps $step] 1]] {
            set matches [lsearch -all -glob $lines $pattern]
            if {![llength $matches]} {
                lappend problems "no $step: nothing matches '$pattern'"
                break
            }
            if {[llength $matches] > 1} {
                lappend problems "$step twice: '$pattern' matches lines [join [lmap index $matches {incr index}] { and }]"
                break
            }
            set index [lindex $matches 0]
            if {![dict exists $first $step] || $index < [dict get $first $step]} { dict set first $step $index }
            if {![dict exists $last $step] || $index > [dict get $last $step]} { dict set last $step $index }
        }
    }
    dict for {step index} $first {
        foreach need [lindex [dict get $::steps $step] 0] {
            if {[dict exists $last $need] && [dict get $last $need] > $index} {
                lappend problems "$step before $need: line [expr {$index + 1}] comes before line [expr {[dict get $last $need] + 1}]"
            }
        }
    }
    return $problems
}

# Problems of one make command in a tree.
proc command_problems {tree command {unset {}}} {
    lassign [dry_run $tree $command $unset] status output
    if {$status} {
        return [list "make -n[string range $command 4 end] exits $status: [lindex [split [string trim $output] \n] end]"]
    }
    return [output_problems $output [dict get $::targets $command]]
}

# ----------------------------------------------------------------------------
# Clean tree
# ----------------------------------------------------------------------------

test make_targets-1 {PDK_ROOT names the kit folder, as the Makefile needs} -body {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the Makefile stops without it, so no dry run can be made"
    }
    file isdirectory [file join $::env(PDK_ROOT) sky130A]
} -result 1

set tree [clean_tree [file join $folder clean]]
set readme [readme_commands [read_text [file join $tree README.md]]]
set studies [study_commands [read_text [file join $tree Makefile]]]

test make_targets-2 {every make command of the README and every study has its steps here} -body {
    list [unexpected $readme] [unexpected $studies] [expr {{make views} in $readme}] \
        [expr {{make study-model-speed} in $studies}]
} -result {{} {} 1 1}

set commands $readme
foreach study $studies {
    if {$study ni $commands} { lappend commands $study }
}
foreach command $commands {
    if {![dict exists $targets $command]} { continue }
    set name [expr {$command eq "make" ? "make" : [lindex $command 1]}]
    test make_targets-$name "$command from a clean tree runs every step it reads, once, in order" -body {
        command_problems $tree $command
    } -result {}
}

# ----------------------------------------------------------------------------
# The checker itself
# ----------------------------------------------------------------------------

set views [lindex [dry_run $tree {make views}] 1]

test make_targets-3 {a Makefile whose views target does not name coeffs misses the tables} -body {
    set broken [clean_tree [file join $folder no_coeffs]]
    set path [file join $broken Makefile]
    set text [read_text $path]
    if {![regsub -line {^views: osdi emit rc coeffs$} $text {views: osdi emit rc} text]} {
        error "the Makefile has no line 'views: osdi emit rc coeffs' to take coeffs from"
    }
    write_text $path $text
    command_problems $broken {make views}
} -match glob -result {{no coeffs: nothing matches 'tclsh bin/finebias extract * --length * --out build/coeffs/*.tsv'}}

test make_targets-3b {a Makefile whose views target does not extract the model corners' tables misses them} -body {
    set broken [clean_tree [file join $folder no_model_coeffs]]
    set path [file join $broken Makefile]
    set text [read_text $path]
    if {![regsub -line {^\t@\$\(MAKE\) [^\n]*\$\(MODEL_COEFFS\)$\n} $text {} text]} {
        error "the Makefile has no line that makes \$(MODEL_COEFFS)"
    }
    write_text $path $text
    command_problems $broken {make views}
} -match glob -result {{no model_coeffs: nothing matches 'tclsh bin/finebias extract ss_room --length * --out build/coeffs/*/ss_room.tsv'}}

test make_targets-4 {a step printed after the step that reads it is out of order} -body {
    set lines [split $views \n]
    set tables [lsearch -all -inline -glob $lines {tclsh bin/finebias extract *}]
    set others [lsearch -all -inline -not -glob $lines {tclsh bin/finebias extract *}]
    list [expr {[llength $tables] == [llength [::finebias::limits::corners]] + [llength [::finebias::limits::model_corners]]}] \
        [output_problems [join [concat $others $tables] \n] {osdi views}]
} -match glob -result {1 {{views before coeffs: line * comes before line *} {views before model_coeffs: line * comes before line *}}}

test make_targets-5 {a step printed twice is reported, as a build run twice would be} -body {
    output_problems "tclsh bin/finebias emit\n$views" {osdi views}
} -match glob -result {{emit twice: 'tclsh bin/finebias emit' matches lines 1 and *}}

test make_targets-6 {no output misses the first step} -body {
    output_problems "" {lef}
} -result {{no layout: nothing matches 'magic * layout/build.tcl *'} {no lef: nothing matches 'magic * layout/lef.tcl *'}}

test make_targets-7 {a garbled Makefile fails the dry run} -body {
    set broken [clean_tree [file join $folder garbled]]
    set path [file join $broken Makefile]
    set text [read_text $path]
    if {![regsub -line "^\ttclsh bin/finebias model-card$" $text "    tclsh bin/finebias model-card" text]} {
        error "the Makefile has no model-card line to garble"
    }
    write_text $path $text
    command_problems $broken {make views}
} -match glob -result {{make -n views exits 2: *missing separator*}}

# make takes the folder views/ to be the target views and up to date, so
# that dry run prints nothing and fails on its steps instead.
test make_targets-8 {a tree without its Makefile fails the dry run} -body {
    set broken [clean_tree [file join $folder no_makefile]]
    file delete [file join $broken Makefile]
    list [command_problems $broken {make lef}] [lindex [command_problems $broken {make views}] 0]
} -match glob -result {{{make -n lef exits 2: *No rule to make target*lef*}} {no emit: nothing matches 'tclsh bin/finebias emit'}}

test make_targets-9 {without PDK_ROOT the dry run fails with the Makefile's message} -body {
    command_problems $tree {make lef} PDK_ROOT
} -match glob -result {{make -n lef exits 2: *PDK_ROOT is not set*}}

test make_targets-10 {a README command without steps here is found, and a README without the table fails} -body {
    set text "# x\n\n## 1. Quick start\n\n| command | what |\n|--|--|\n| `make lef` | a |\n| `make polish` | b, after `make build` |\n\n## 2. Tools\n\n| `make later` | c |\n"
    list [readme_commands $text] [unexpected [readme_commands $text]] \
        [catch {readme_commands "# x\n\n## 2. Tools\n"} message] $message \
        [catch {readme_commands "# x\n\n## 1. Quick start\n\nno table\n"} message] $message
} -result {{{make lef} {make polish} {make build}} {{make polish}} 1 {README.md has no section 1} 1 {README.md names no make command in the table of section 1}}

test make_targets-11 {a Makefile without a studies target fails} -body {
    list [study_commands "studies: study-a \\\n         study-b\n\nother: x\n"] \
        [catch {study_commands "all: build\n"} message] $message
} -result {{{make study-a} {make study-b}} 1 {the Makefile has no studies target}}

test make_targets-12 {an unknown step in the table fails} -body {
    list [catch {closure {polish}} message] $message
} -result {1 {no step polish in the table}}

# ----------------------------------------------------------------------------
# Error lines
# ----------------------------------------------------------------------------
# Tcl's stderr is unbuffered, and puts writes the newline in a write of its
# own, so the messages of parallel runs could share a line.

test make_targets-13 {the tool and the scripts that the targets run write no error line in two writes} -body {
    set found {}
    foreach path [concat [list [file join $::project bin finebias]] \
            [glob -directory [file join $::project finebias] *.tcl] \
            [glob -directory [file join $::project benches] *.tcl] \
            [glob -directory [file join $::project studies] *.tcl] \
            [glob -directory [file join $::project layout] *.tcl]] {
        set number 0
        foreach line [split [read_text $path] \n] {
            incr number
            if {[regexp {\mputs\s+stderr\M} $line]
                    || ([regexp {\mputs\s+-nonewline\s+stderr\M} $line] && ![regexp {\\n"\s*$} $line])} {
                lappend found "[file tail $path]:$number"
            }
        }
    }
    set found
} -result {}

test make_targets-14 {an error of the tool is one line that ends its line} -body {
    set channel [open |[list [info nameofexecutable] [file join $::project bin finebias] polish 2>@1] r]
    set text [read $channel]
    catch {close $channel}
    list [regexp -all \n $text] [string index $text end] [string match "finebias: usage: *" $text]
} -result [list 1 \n 1]

file delete -force $folder
cleanupTests
