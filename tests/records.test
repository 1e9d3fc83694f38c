package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

proc post {script args} {
    set ::env(SIGNOFF_VDD) 1.8
    return [exec tclsh [file join $::root benches post $script] {*}$args 2>@1]
}

proc figure {text name} {
    if {![regexp "$name = (-?\[0-9.\]+)" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# filler length of the long records
test filler-default {the default filler of 64 bits gives the same figures as naming it} {
    set default [post acquire.tcl [file join $cases hold_acquire_good.txt]]
    set named [post acquire.tcl [file join $cases hold_acquire_good.txt] 64]
    expr {$default eq $named}
} 1
test filler-shift {a filler one bit too long samples the segment a bit late and loses bits} {
    set text [post acquire.tcl [file join $cases hold_acquire_good.txt] 65]
    expr {[figure $text correct_bits] < 30}
} 1
test filler-garbled {a filler that is not a whole number fails} -body {
    post acquire.tcl [file join $cases hold_acquire_good.txt] 4x0
} -returnCodes error -match glob -result "*not a positive whole number*"
test filler-zero {a filler of no bits fails} -body {
    post acquire.tcl [file join $cases hold_acquire_good.txt] 0
} -returnCodes error -match glob -result "*not a positive whole number*"

cleanupTests
