package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

proc offset_post {name} {
    set ::env(SIGNOFF_VDD) 1.8
    return [exec tclsh [file join $::root benches post offset.tcl] [file join $::cases $name] 2>@1]
}

proc figure {text name} {
    if {![regexp "$name = (\[-0-9.eE+\]+)" $text -> value]} {
        error "no $name in output"
    }
    return $value
}

# known answers
test offset-plus {mid 10 mV above the midpoint of a 100 mV step gives +0.1} {
    set value [figure [offset_post offset_plus10.txt] offset_ratio]
    expr {abs($value - 0.1) < 0.002}
} 1
test offset-minus {mid 10 mV below the midpoint gives -0.1, so the sign is kept} {
    set value [figure [offset_post offset_minus10.txt] offset_ratio]
    expr {abs($value + 0.1) < 0.002}
} 1
test offset-step {the step is the one level less the zero level} {
    set value [figure [offset_post offset_plus10.txt] step_mv]
    expr {abs($value - 100.0) < 0.5}
} 1
# levels that have not settled give no figure
test offset-mid-drift {a mid still drifting by 2 mV over the window fails} -body {
    offset_post offset_mid_drift.txt
} -returnCodes error -match glob -result "*mid is not settled*"
test offset-zero-moved {a zero level that moved over the burst fails} -body {
    offset_post offset_zero_moved.txt
} -returnCodes error -match glob -result "*zero level moved*"
test offset-no-trip {a data output that never falls fails} -body {
    offset_post offset_no_trip.txt
} -returnCodes error -match glob -result "*never falls*"

# missing and garbled input
test offset-missing {a missing waveform fails} -body {
    offset_post no_such_offset.txt
} -returnCodes error -match glob -result "*no waveform file*"
test offset-garbled {a garbled waveform fails} -body {
    offset_post garbled.txt
} -returnCodes error -match glob -result "*line*"

cleanupTests
