package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools net_caps.tcl]

proc case_lines {name} {
    set handle [open [file join $::here cases $name] r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

proc rounded {caps} {
    dict map {net value} $caps {format %.2f $value}
}

# known answers
test net-caps-sum {every line on a net counts, to ground and to other nets, suffixes read} {
    rounded [net_caps [case_lines net_caps_good.spice] {gp rect}]
} {gp 12.00 rect 7.00}
test net-caps-order {the answer does not depend on the order asked} {
    rounded [net_caps [case_lines net_caps_good.spice] {rect gp}]
} {rect 7.00 gp 12.00}
test net-caps-skip {lines to the named other net are left out, in both orders of the line} {
    rounded [net_caps [case_lines net_caps_good.spice] {gp:inp}]
} {gp:inp 7.00}
test net-caps-same-net {the whole net and the net less one partner can be asked together} {
    rounded [net_caps [case_lines net_caps_good.spice] {gp:inp gp}]
} {gp:inp 7.00 gp 12.00}

# missing or garbled input
test net-caps-missing {a net with no capacitance fails} -body {
    net_caps [case_lines net_caps_good.spice] {gn}
} -returnCodes error -match glob -result "*no capacitance found on net gn*"
test net-caps-garbled {a capacitor line without its value fails} -body {
    net_caps [case_lines net_caps_garbled.spice] {gp}
} -returnCodes error -match glob -result "*unexpected capacitor line*"
test net-caps-bad-value {a value that is not a number fails} -body {
    net_caps {{Cw0 gp vss 3x}} {gp}
} -returnCodes error -match glob -result "*not a number*"
test net-caps-bad-request {a request with two partners fails} -body {
    net_caps [case_lines net_caps_good.spice] {gp:inp:vss}
} -returnCodes error -match glob -result "*bad net request*"

cleanupTests
