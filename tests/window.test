package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

proc window_post {name} {
    set ::env(SIGNOFF_VDD) 1.8
    return [exec tclsh [file join $::root benches post window_trips.tcl] [file join $::cases $name] 2>@1]
}

proc figure {text name} {
    if {![regexp "$name = (\[-0-9.eE+\]+)" $text -> value]} {
        error "no $name in output"
    }
    return $value
}

# known answers: the taps stand 30 and 280 mV above zb
test window-trips {the below release and above trip are read on held above zb, in that order} {
    set text [window_post window_trips.txt]
    list [expr {abs([figure $text below_release_mv] - 30.0) < 1.0}] \
        [expr {abs([figure $text above_trip_mv] - 280.0) < 1.0}]
} {1 1}

# a ramp that starts with below already clear has no release to read
test window-below-clear {below clear where the ramp starts fails} -body {
    window_post window_below_clear.txt
} -returnCodes error -match glob -result "*below is not set*"

# missing and garbled input
test window-missing {a missing waveform fails} -body {
    window_post no_such_window.txt
} -returnCodes error -match glob -result "*no waveform file*"
test window-garbled {a garbled waveform fails} -body {
    window_post garbled.txt
} -returnCodes error -match glob -result "*line*"

cleanupTests
