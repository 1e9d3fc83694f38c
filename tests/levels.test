package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

proc post {args} {
    set ::env(SIGNOFF_VDD) 1.8
    return [exec tclsh [file join $::root benches post levels.tcl] {*}$args 2>@1]
}

proc figure {text name} {
    if {![regexp "$name = (-?\[0-9.\]+)" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

test levels-good {a perfect record has no errors and no extra gain change} {
    set text [post [file join $cases levels_good.txt]]
    list [figure $text worst_piece_errors] [figure $text worst_extra_changes]
} {0 0}
test levels-moves {each level's own move counts as needed, not extra} {
    set text [post [file join $cases levels_good.txt]]
    regexp -all {gain changes} $text
} 10
test levels-worst-first {five errors in an early piece and three in a later one give five} {
    figure [post [file join $cases levels_errors_5_3.txt]] worst_piece_errors
} 5
test levels-worst-last {three errors in an early piece and five in a later one give five} {
    figure [post [file join $cases levels_errors_3_5.txt]] worst_piece_errors
} 5
test levels-hunt {two round trips through the next setting are four extra changes} {
    figure [post [file join $cases levels_hunt.txt]] worst_extra_changes
} 4
test levels-missing {a missing waveform fails} -body {
    post [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "*no waveform file*"
test levels-garbled {a garbled waveform fails} -body {
    post [file join $cases garbled.txt]
} -returnCodes error -match glob -result "*line*"
test levels-columns {a waveform without the gain columns fails} -body {
    post [file join $cases data_good.txt]
} -returnCodes error -match glob -result "*no column v(gain1)*"
test levels-short {a record that ends before its last piece fails} -setup {
    set handle [open [file join $cases levels_good.txt] r]
    set lines [lrange [split [read $handle] "\n"] 0 2000]
    close $handle
    set short [makeFile [join $lines "\n"] levels_short.txt]
} -body {
    post $short
} -cleanup {
    removeFile levels_short.txt
} -returnCodes error -match glob -result "*outside the waveform*"

cleanupTests
