package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib ook.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc post {args} {
    set ::env(SIGNOFF_VDD) 1.8
    return [exec tclsh [file join $::root benches post prbs.tcl] {*}$args 2>@1]
}

proc figure {output name} {
    if {[regexp "(^|\n)$name = (\[-0-9.e+\]+)" $output -> -> value]} {
        return $value
    }
    return {}
}

test zb-ratio {a 1 mV bump and a 3 mV dip on a 100 mV step give 0.04, the spike before the segment left out} {
    set output [post [case zb_bump_dip.txt] zb]
    list [figure $output correct_bits] [expr {abs([figure $output zb_pp_ratio] - 0.04) < 0.002}]
} {40 1}
test zb-order {the bump and the dip in the other sizes give the same figure} {
    expr {abs([figure [post [case zb_dip_bump.txt] zb] zb_pp_ratio] - 0.04) < 0.002}
} 1
test zb-on-request {without the option no zb figure is printed} {
    figure [post [case zb_bump_dip.txt]] zb_pp_ratio
} {}
test zb-no-step {a detector with no step above zb fails} -body {
    post [case zb_no_step.txt] zb
} -returnCodes error -match glob -result "*no step*"
test zb-no-column {a waveform without zb fails} -body {
    post [case zb_no_column.txt] zb
} -returnCodes error -match glob -result "*no column v(xrx.xafe.zb)*"
test zb-garbled {a garbled waveform fails} -body {
    post [case garbled.txt] zb
} -returnCodes error -match glob -result "*fields*"
test zb-option {an unknown option fails} -body {
    post [case zb_bump_dip.txt] zebra
} -returnCodes error -match glob -result "*unknown option*"
test pp-ratio-step {a step that is not positive fails} -body {
    ook::pp_ratio {0 1 2} {0.1 0.2 0.1} 0 2 0
} -returnCodes error -match glob -result "*not positive*"

cleanupTests
