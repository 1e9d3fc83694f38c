package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib ook.tcl]
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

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

# runs of a logic signal
test runs-two {two pulses in the window count twice} {
    ook::runs_above {0 1 2 3 4 5 6 7} {0 1 0 0 1 1 0 0} 0 7 0.5
} 2
test runs-start-high {a signal high when the window opens counts once} {
    ook::runs_above {0 1 2 3 4} {1 1 0 0 0} 0 4 0.5
} 1
test runs-outside {pulses outside the window do not count} {
    ook::runs_above {0 1 2 3 4 5 6} {1 0 0 0 0 0 1} 1.5 5 0.5
} 0
test runs-short {a waveform that ends inside the window fails} -body {
    ook::runs_above {0 1 2} {0 0 0} 0 5 0.5
} -returnCodes error -match glob -result "*does not cover*"

# drift
test drift-up {a ramp of 3 mV per us gives 3000 V/s} {
    expr {abs([ook::drift {0 1e-6 2e-6} {0.1 0.103 0.106} 0 2e-6] - 3000.0) < 1e-6}
} 1
test drift-down {a falling ramp keeps its sign} {
    expr {abs([ook::drift {0 1e-6 2e-6} {0.106 0.103 0.1} 0 2e-6] + 3000.0) < 1e-6}
} 1

# held when fast mode ends
test hold-low {held 2 mV under a 40 mV one level gives -5 %} {
    figure [post hold.tcl [case hold_low_kick_down.txt]] hold_error_pct
} -5.00
test hold-high {held 2 mV over it gives +5 %} {
    figure [post hold.tcl [case hold_high_kick_up.txt]] hold_error_pct
} 5.00
test hold-step {the step is det's one level less its zero level} {
    figure [post hold.tcl [case hold_low_kick_down.txt]] step_mv
} 40.00
test hold-kick-down {a 6 mV drop after a 2 mV rise is a 15 % kick} {
    figure [post hold.tcl [case hold_low_kick_down.txt]] hold_kick_pct
} 15.00
test hold-kick-up {a 6 mV rise after a 2 mV drop is the same} {
    figure [post hold.tcl [case hold_high_kick_up.txt]] hold_kick_pct
} 15.00
test hold-fast-stuck {fast mode that never ends fails} -body {
    post hold.tcl [case hold_fast_stuck.txt]
} -returnCodes error -match glob -result "*never falls*"
test hold-missing {a missing waveform fails} -body {
    post hold.tcl [case no_such_hold.txt]
} -returnCodes error -match glob -result "*no waveform file*"
test hold-garbled {a garbled waveform fails} -body {
    post hold.tcl [case garbled.txt]
} -returnCodes error -match glob -result "*line*"

# mid and idle data in prbs48
test mid-share {mid dipping to 45 % and peaking at 55 % of the step} {
    set text [post prbs.tcl [case prbs_mid_clean.txt] mid]
    list [figure $text mid_share_min_pct] [figure $text mid_share_max_pct]
} {45.0 55.0}
test idle-clean {data low before the carrier gives no idle edges} {
    figure [post prbs.tcl [case prbs_mid_clean.txt]] idle_edges
} 0
test idle-pulse {a 10 ns data pulse before the carrier counts once} {
    figure [post prbs.tcl [case prbs_mid_pulse.txt]] idle_edges
} 1
test mid-no-columns {a waveform with data alone fails the mid option} -body {
    post prbs.tcl [case data_good.txt] mid
} -returnCodes error -match glob -result "*has no column*"
test prbs-option {an unknown option fails} -body {
    post prbs.tcl [case prbs_mid_clean.txt] held
} -returnCodes error -match glob -result "*unknown option*"

cleanupTests
