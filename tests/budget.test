package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib ook.tcl]
source [file join $root benches lib budget.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# kit threshold sigma
test budget-sigma {5.856 mV um over a 40 x 0.15 um device gives 2.391 mV} {
    near [budget::threshold_sigma 5.856e-3 40 0.15 1] 2.391e-3 1e-6
} 1
test budget-sigma-area {four times the width halves the sigma} {
    near [budget::threshold_sigma 5.856e-3 160 0.15 1] 1.1955e-3 1e-6
} 1
test budget-sigma-bad {a width that is not a number fails} -body {
    budget::threshold_sigma 5.856e-3 W 0.15 1
} -returnCodes error -match glob -result "*not a positive number*"
test budget-parameter {the pfet's term over sqrt(l*w*mult) names its global parameter} {
    budget::mismatch_parameter [budget::read_text [case budget_models.spice]] sky130_fd_pr__pfet_01v8
} sw_mm_vth0_sky130_fd_pr__pfet_01v8
test budget-parameter-scaling {a term over sqrt(w*mult) alone fails} -body {
    budget::mismatch_parameter [budget::read_text [case budget_models.spice]] sky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result "*found 0*"
test budget-parameter-missing {a model that the kit lacks fails} -body {
    budget::mismatch_parameter [budget::read_text [case budget_models.spice]] nokit_nfet
} -returnCodes error -match glob -result "*no subckt nokit_nfet*"
test budget-global {the global value is read as a number} {
    budget::global_value [budget::read_text [case budget_global.spice]] sw_mm_vth0_sky130_fd_pr__pfet_01v8
} 5.856e-03
test budget-global-garbled {a global value that is not a number fails} -body {
    budget::global_value [budget::read_text [case budget_global.spice]] sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt
} -returnCodes error -match glob -result "*not a positive number*"
test budget-global-missing {a global parameter that is not set fails} -body {
    budget::global_value [budget::read_text [case budget_global.spice]] sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat
} -returnCodes error -match glob -result "*set 0 times*"

# devices and gate shifts
test budget-devices {both MOSFETs with their sizes, the second from two lines} {
    set block [budget::subckt [budget::read_text [case budget_block.spice]] cell]
    lmap device [budget::devices $block] {list {*}[lrange $device 0 0] {*}[lrange $device 5 8]}
} {{XM1 sky130_fd_pr__nfet_01v8 8 0.5 2} {XM2 sky130_fd_pr__pfet_01v8 40 0.15 4}}
test budget-devices-m {a device with m=2, which shares one draw, fails} -body {
    budget::devices "XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 m=2"
} -returnCodes error -match glob -result "*m=2*"
test budget-shift-gates {the shifted gate sits behind a source from the old gate net} {
    set block [budget::subckt [budget::read_text [case budget_block.spice]] cell]
    set shifted [budget::shift_gates $block XM2]
    list [regexp {XM2 out bias_xm2 vdd vdd} $shifted] [regexp {vsh_xm2 bias bias_xm2 dc 0} $shifted] \
        [regexp {XM1 out in vss} $shifted]
} {1 1 1}
test budget-shift-missing {a device that is not in the block fails} -body {
    budget::shift_gates [budget::subckt [budget::read_text [case budget_block.spice]] cell] XM9
} -returnCodes error -match glob -result "*no device XM9*"

# det - rep in windows
test budget-windows {2, 80 and 30 mV above rep at rest, at -48 dBm and at the tap} {
    lassign [budget::window_steps [case budget_shift.txt] {60e-9 160e-9 260e-9} 30e-9] rest m48 tap
    list [near $rest 2e-3 2e-5] [near $m48 80e-3 2e-5] [near $tap 30e-3 2e-5]
} {1 1 1}
test budget-windows-outside {a window past the end of the run fails} -body {
    budget::window_steps [case budget_shift.txt] {60e-9 300e-9} 30e-9
} -returnCodes error -match glob -result "*outside*"
test budget-windows-missing {a missing table fails} -body {
    budget::window_steps [case no_such_budget.txt] {60e-9} 30e-9
} -returnCodes error -match glob -result "*no waveform file*"
test budget-windows-garbled {a garbled table fails} -body {
    budget::window_steps [case budget_shift_garbled.txt] {60e-9} 30e-9
} -returnCodes error -match glob -result "*not a number*"

# rows, deltas and the root sum of squares
set sigmas [dict create xrect.xm12 2.4e-3 xrect.xm13 2.4e-3]
test budget-deltas {each device's change from the nominal row} {
    set deltas [budget::deltas [budget::read_rows [case budget_rows.txt]] $sigmas]
    lmap value [concat [dict get $deltas xrect.xm12] [dict get $deltas xrect.xm13]] {format %.4f $value}
} {0.0030 0.0000 0.0040 -0.0040 0.0000 -0.0030}
test budget-totals {3 and 4 mV add to 5 mV in each column, not to 7} {
    set totals [budget::totals [budget::deltas [budget::read_rows [case budget_rows.txt]] $sigmas]]
    list [near [lindex $totals 0] 5e-3 1e-9] [near [lindex $totals 1] 0 1e-9] [near [lindex $totals 2] 5e-3 1e-9]
} {1 1 1}
test budget-totals-order {the same rows in another order give the same totals} {
    set first [budget::totals [budget::deltas [budget::read_rows [case budget_rows.txt]] $sigmas]]
    set second [budget::totals [budget::deltas [budget::read_rows [case budget_rows_swapped.txt]] $sigmas]]
    expr {$first eq $second}
} 1
test budget-rows-no-sigma {a row of a device with no sigma fails} -body {
    budget::deltas [budget::read_rows [case budget_rows.txt]] [dict create xrect.xm12 2.4e-3]
} -returnCodes error -match glob -result "*xrect.xm13, which has no sigma*"
test budget-rows-no-row {a device with a sigma and no row fails} -body {
    budget::deltas [budget::read_rows [case budget_rows.txt]] [dict merge $sigmas {xrect.xm24 0.75e-3}]
} -returnCodes error -match glob -result "*no budget line of xrect.xm24*"
test budget-rows-no-nominal {rows without the nominal run fail} -body {
    budget::read_rows [case budget_rows_no_nominal.txt]
} -returnCodes error -match glob -result "*no nominal*"
test budget-rows-garbled {a value that is not a number fails} -body {
    budget::read_rows [case budget_rows_garbled.txt]
} -returnCodes error -match glob -result "*not a number*"
test budget-rows-short {a row with a missing value fails} -body {
    budget::read_rows [case budget_rows_short.txt]
} -returnCodes error -match glob -result "*4 fields, not 5*"
test budget-rows-twice {a device printed twice fails} -body {
    budget::read_rows [case budget_rows_twice.txt]
} -returnCodes error -match glob -result "*printed twice*"
test budget-rows-missing {a missing file fails} -body {
    budget::read_rows [case no_such_rows.txt]
} -returnCodes error -match glob -result "*no file*"

# swing of a step
test budget-swing {a step that rises 10 mV per octave reaches 25 mV at 20 mV times the root of 2} {
    near [budget::amplitude_for_step {0.01 0.02 0.04} {0.01 0.02 0.03} 0.025] 0.028284 1e-6
} 1
test budget-swing-outside {a step above the sweep fails} -body {
    budget::amplitude_for_step {0.01 0.02 0.04} {0.01 0.02 0.03} 0.05
} -returnCodes error -match glob -result "*outside*"
test budget-swing-falling {a sweep whose steps fall fails} -body {
    budget::amplitude_for_step {0.01 0.02 0.04} {0.03 0.02 0.01} 0.025
} -returnCodes error -match glob -result "*do not rise*"

cleanupTests
