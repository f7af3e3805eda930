# ============================================================================
# runner.test    listed misses of the test runner
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::project tests misses.tcl]

set folder [scratch runner]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set listed [read_misses [write_text [file join $folder misses] \
    "# comment\nwire_resistance config.test config-1\nother emit.test emit-3\n"]]

test runner-1 {a listed case that fails is a miss and an unlisted one a failure} -body {
    judge_failures config.test {config-1 config-2} $listed
} -result {config-1 config-2 {}}

test runner-2 {a listed case that passes is a problem} -body {
    judge_failures emit.test {} $listed
} -result {{} {} {{emit.test emit-3 is listed as miss other but passed}}}

test runner-3 {a file without listed cases passes its failures through} -body {
    judge_failures fft.test {fft-2} $listed
} -result {{} fft-2 {}}

test runner-4 {misses and pending rows must agree both ways} -body {
    list [check_pending $listed {wire_resistance other}] \
        [check_pending $listed {wire_resistance}] \
        [check_pending $listed {wire_resistance other extra}]
} -result {{} {{miss other has no row finebias:miss:other on signoff/pending}} {{signoff/pending row finebias:miss:extra has no case in tests/misses}}}

test runner-5 {a garbled line fails with its number} -body {
    list [catch {read_misses [write_text [file join $folder garbled] "wire_resistance config.test\n"]} message] $message
} -result {1 {garbled line 1: 'wire_resistance config.test' is not NAME FILE TEST}}

test runner-6 {a case listed twice fails} -body {
    list [catch {read_misses [write_text [file join $folder twice] "a config.test config-1\nb config.test config-1\n"]} message] $message
} -result {1 {twice line 2: config.test config-1 is listed twice}}

test runner-7 {pending rows are read by their key, and a missing list fails} -body {
    write_text [file join $folder pending] "finebias:miss:alpha  a reason\nfinebias:step:sizer  not built\nfinebias:miss:beta   another\n"
    list [pending_misses [file join $folder pending]] \
        [catch {pending_misses [file join $folder none]} message] $message
} -result {{alpha beta} 1 {no pending list none}}

test runner-8 {no list file means no misses} -body {
    dict size [read_misses [file join $folder absent]]
} -result 0

file delete -force $folder
cleanupTests
