package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib logic.tcl]

set bench_output "fail: chain c2, reset at -31.0 dBm: final code 0 (1 faults in the case)
chain c1: -48 to -8 dBm, code final after 14.3 bits
failures = 1
logic_bench.sv:654: \$finish called at 6453900000 (1ps)
"

test logic-count {the count of failed cases is read} {
    logic::count $bench_output failures
} 1
test logic-count-large {a count of several digits is read whole} {
    logic::count "failures = 651\n" failures
} 651
test logic-count-zero {a zero count is read} {
    logic::count "259 checks of the outputs\nunknown_outputs = 0\n" unknown_outputs
} 0
test logic-count-longer-name {a name that ends the same is a different name} {
    logic::count "case_failures = 7\nfailures = 2\n" failures
} 2
test logic-count-missing {a missing count fails} -body {
    logic::count $bench_output unknown_outputs
} -returnCodes error -result "no 'unknown_outputs = N' line"
test logic-count-empty {empty output fails} -body {
    logic::count "" failures
} -returnCodes error -result "no 'failures = N' line"
test logic-count-garbled {a count that is not a whole number fails} -body {
    logic::count "failures = 3x\n" failures
} -returnCodes error -result "'failures = 3x' is not a count"
test logic-count-negative {a negative count fails} -body {
    logic::count "failures = -1\n" failures
} -returnCodes error -result "'failures = -1' is not a count"
test logic-count-blank {a count with no value fails} -body {
    logic::count "failures =\n" failures
} -returnCodes error -result "'failures = ' is not a count"
test logic-count-twice {a count printed twice fails} -body {
    logic::count "failures = 0\nfailures = 2\n" failures
} -returnCodes error -result "'failures' printed 2 times"

test logic-findings {failed cases, unknown outputs and errors are passed on, other lines are not} {
    logic::findings "$bench_output\nunknown: 1 outputs at reset asserted\nerror: release not reached\n"
} [list "fail: chain c2, reset at -31.0 dBm: final code 0 (1 faults in the case)" \
       "unknown: 1 outputs at reset asserted" "error: release not reached"]

test logic-run {a tool that exits 0 gives what it printed, standard error included} {
    logic::run sh -c {echo out; echo err >&2}
} "out\nerr"
test logic-run-exit {a tool that exits non-zero fails} -body {
    logic::run sh -c {echo broken; exit 3}
} -returnCodes error -result "sh exited with 3:\nbroken"
test logic-run-missing {a tool that is not there fails} -body {
    logic::run no_such_tool_here
} -returnCodes error -match glob -result "*no_such_tool_here*"

cleanupTests
