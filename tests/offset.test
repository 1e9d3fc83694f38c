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
# held's drift and data with no carrier
test offset-held-still {a held that stays put drifts by nothing} {
    expr {abs([figure [offset_post offset_plus10.txt] hold_drift_mv_us]) < 0.0005}
} 1
test offset-held-rising {held rising 3 mV per us gives +3} {
    figure [offset_post offset_held_rising.txt] hold_drift_mv_us
} 3.000
test offset-held-falling {held falling 1 mV per us gives -1, so the sign is kept} {
    figure [offset_post offset_held_falling.txt] hold_drift_mv_us
} -1.000
test offset-idle-clean {data low after the burst gives no idle edges} {
    figure [offset_post offset_plus10.txt] idle_edges
} 0
test offset-idle-glitch {a 10 ns data pulse after the burst counts once} {
    figure [offset_post offset_idle_glitch.txt] idle_edges
} 1

# levels that have not settled give no offset figure, and the drift and idle figures stay
test offset-mid-drift {a mid still drifting by 2 mV over the window gives no offset figure} -body {
    set text [offset_post offset_mid_drift.txt]
    list [regexp {offset_ratio} $text] [string match "*mid is not settled*" $text] [regexp {idle_edges = } $text] \
        [regexp {hold_drift_mv_us = } $text]
} -result {0 1 1 1}
test offset-zero-moved {a zero level that moved over the burst gives no offset figure} -body {
    set text [offset_post offset_zero_moved.txt]
    list [regexp {offset_ratio} $text] [string match "*zero level moved*" $text]
} -result {0 1}
test offset-no-trip {a data output that never falls gives no offset figure} -body {
    set text [offset_post offset_no_trip.txt]
    list [regexp {offset_ratio} $text] [string match "*never falls*" $text]
} -result {0 1}

# missing and garbled input
test offset-missing {a missing waveform fails} -body {
    offset_post no_such_offset.txt
} -returnCodes error -match glob -result "*no waveform file*"
test offset-garbled {a garbled waveform fails} -body {
    offset_post garbled.txt
} -returnCodes error -match glob -result "*line*"

cleanupTests
