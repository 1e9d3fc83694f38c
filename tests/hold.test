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

# gain changes
test changes-count {two real changes are counted} {
    ook::code_changes {0 0 1 1 1 2 2}
} 2
test changes-skew {a code seen in one sample alone is bit skew, not a change} {
    list [ook::code_changes {1 1 3 2 2}] [ook::code_changes {1 1 0 2 2}]
} {1 1}
test changes-back {a step and its return are two changes, in either order} {
    list [ook::code_changes {1 1 2 2 1 1}] [ook::code_changes {1 1 0 0 1 1}]
} {2 2}
test changes-short {a single sample fails} -body {
    ook::code_changes {1}
} -returnCodes error -match glob -result "*too few*"

# recovery
test recover-late {twelve wrong bits then right ones recover at 12} {
    set expected [lrepeat 60 1]
    set observed [concat [lrepeat 12 0] [lrepeat 48 1]]
    ook::recover_bits $expected $observed 40
} 12
test recover-restart {an error inside the window restarts it} {
    set expected [lrepeat 60 1]
    set observed [concat [lrepeat 5 1] 0 [lrepeat 54 1]]
    list [ook::recover_bits $expected $observed 40] [ook::recover_bits $expected [lreplace $observed 5 5 1] 40]
} {6 0}
test recover-never {a run that never holds a full window gives its length} {
    set expected [lrepeat 60 1]
    set observed [concat [lrepeat 30 1] 0 [lrepeat 29 1]]
    ook::recover_bits $expected $observed 40
} 60
test recover-length {unequal lengths fail} -body {
    ook::recover_bits {1 0 1} {1 0} 2
} -returnCodes error -match glob -result "*expected*"
test recover-window {a window longer than the run fails} -body {
    ook::recover_bits {1 0 1} {1 0 1} 4
} -returnCodes error -match glob -result "*window*"

# acquire post script
test acquire-good {one step and a perfect segment} {
    set text [post acquire.tcl [case hold_acquire_good.txt]]
    list [figure $text correct_bits] [figure $text code_holds] [figure $text final_code] \
        [figure $text gain_changes] [figure $text extra_changes]
} {40 1 1 1 0}
test acquire-hunt {a hunt and a step inside the segment, with inverted data} {
    set text [post acquire.tcl [case hold_acquire_hunt.txt]]
    list [figure $text correct_bits] [figure $text code_holds] [figure $text final_code] \
        [figure $text gain_changes] [figure $text extra_changes]
} {0 0 1 3 2}
test acquire-missing {a missing waveform fails} -body {
    post acquire.tcl [case no_such_file.txt]
} -returnCodes error -match glob -result "*no waveform file*"
test acquire-column {a waveform without the gain columns fails} -body {
    post acquire.tcl [case data_good.txt]
} -returnCodes error -match glob -result "*no column v(gain1)*"
test acquire-garbled {a garbled waveform fails} -body {
    post acquire.tcl [case garbled.txt]
} -returnCodes error -match glob -result "*line*"

# agcstep post script
test agcstep-settled {a code final 13 bits after the step and held to the end gives 13, and the segment decodes} {
    set text [post agcstep.tcl [case agcstep_settled.txt]]
    list [figure $text settle_bits] [figure $text code_changes] [figure $text correct_bits]
} {13 2 40}
test agcstep-return {a code that leaves 2 late in the run and returns is not final} {
    set text [post agcstep.tcl [case agcstep_return.txt]]
    list [figure $text settle_bits] [figure $text code_changes]
} {220 4}
test agcstep-short {a run that ends before the hold could be seen fails} -body {
    post agcstep.tcl [case agcstep_short.txt]
} -returnCodes error -match glob -result "*before*"
test agcstep-long {a code that leaves 2 at 444 bits and returns at 451 settles at 452 of 800 bits} {
    set text [post agcstep.tcl [case agcstep_long_return.txt] 800]
    list [figure $text settle_bits] [figure $text code_changes]
} {452 4}
test agcstep-long-default {the same run watched for the default 220 bits misses the late change} {
    set text [post agcstep.tcl [case agcstep_long_return.txt]]
    list [figure $text settle_bits] [figure $text code_changes]
} {13 2}
test agcstep-long-short {a 220-bit run watched for 800 bits fails} -body {
    post agcstep.tcl [case agcstep_return.txt] 800
} -returnCodes error -match glob -result "*before*"
test agcstep-bits-garbled {a bit count that is not a whole number fails} -body {
    post agcstep.tcl [case agcstep_long_return.txt] 8O0
} -returnCodes error -match glob -result "*whole number*"
test agcstep-bits-small {a watch shorter than the segment and the hold fails} -body {
    post agcstep.tcl [case agcstep_long_return.txt] 100
} -returnCodes error -match glob -result "*covers*"
test agcstep-missing {a missing waveform fails} -body {
    post agcstep.tcl [case no_such_file.txt]
} -returnCodes error -match glob -result "*no waveform*"
test agcstep-garbled {a waveform without the low gain bit fails} -body {
    post agcstep.tcl [case agcstep_no_gain0.txt]
} -returnCodes error -match glob -result "*gain0*"

# drop post script
test drop-late {data wrong for 12 bits after the drop recovers at 12} {
    set text [post drop.tcl [case hold_drop_late.txt]]
    list [figure $text recover_bits] [figure $text code_before] [figure $text code_after]
} {12 2 2}
test drop-error {one wrong bit 30 bits after the drop recovers at 31} {
    figure [post drop.tcl [case hold_drop_error.txt]] recover_bits
} 31
test drop-short {a waveform that ends before the run fails} -body {
    post drop.tcl [case hold_acquire_good.txt]
} -returnCodes error -match glob -result "*short of*"
test drop-missing {a missing waveform fails} -body {
    post drop.tcl [case no_such_file.txt]
} -returnCodes error -match glob -result "*no waveform file*"

cleanupTests
