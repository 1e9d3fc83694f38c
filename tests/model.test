package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib ook.tcl]
source [file join $root benches lib model.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set ut [model::thermal_voltage 27]

# ideality factor
test ideality-stack {the stack of the synthetic I-V gives m 2.5 and 0.4 V at 10 uA} {
    set table [ook::read_table [case model_iv.txt]]
    set fit [model::ideality [ook::column $table current] [ook::column $table stack] $ut 3e-6 30e-6 10e-6]
    list [near [dict get $fit m] 2.5 0.005] [near [dict get $fit v_ref] 0.4 1e-4]
} {1 1}
test ideality-follower {the follower alone gives m 1.5 and 0.35 V} {
    set table [ook::read_table [case model_iv.txt]]
    set fit [model::ideality [ook::column $table current] [ook::column $table follower] $ut 3e-6 30e-6 10e-6]
    list [near [dict get $fit m] 1.5 0.005] [near [dict get $fit v_ref] 0.35 1e-4]
} {1 1}
test ideality-temperature {the same curve read at 70 C gives m smaller by the ratio of the temperatures} {
    set table [ook::read_table [case model_iv.txt]]
    set fit [model::ideality [ook::column $table current] [ook::column $table stack] \
        [model::thermal_voltage 70] 3e-6 30e-6 10e-6]
    near [dict get $fit m] [expr {2.5 * 300.15 / 343.15}] 0.005
} 1
test ideality-window {a window with no points fails} -body {
    set table [ook::read_table [case model_iv.txt]]
    model::ideality [ook::column $table current] [ook::column $table stack] $ut 1 2 10e-6
} -returnCodes error -match glob -result "*I-V points*"
test ideality-falling {a current that falls with the voltage fails} -body {
    model::ideality {1e-5 5e-6 2e-6 1e-6 5e-7} {0.1 0.2 0.3 0.4 0.5} $ut 1e-7 1e-4 1e-6
} -returnCodes error -match glob -result "*does not rise*"
test ideality-garbled {a garbled I-V file fails} -body {
    ook::read_table [case model_iv_garbled.txt]
} -returnCodes error -match glob -result "*not a number*"
test ideality-missing {a missing I-V file fails} -body {
    ook::read_table [case no_such_iv.txt]
} -returnCodes error -match glob -result "*no waveform file*"
test ideality-text {a word among the currents fails} -body {
    model::ideality {1e-6 2e-6 high 8e-6 1e-5} {0.1 0.2 0.3 0.4 0.5} $ut 1e-7 1e-4 1e-6
} -returnCodes error -match glob -result "*not a number*"

# discharge resistor
test resistance-known {hold over current gives the 10 kohm of the synthetic I-V} {
    set table [ook::read_table [case model_iv.txt]]
    near [model::resistance [ook::column $table current] [ook::column $table hold] 1e-6] 10e3 1e-3
} 1
test resistance-few {fewer than three points above the floor fail} -body {
    model::resistance {1e-6 2e-6} {0.01 0.02} 1e-7
} -returnCodes error -match glob -result "*only 2 points*"

# fall
test fall-known {the 8 ns fall gives 8 ns} {
    set table [ook::read_table [case model_fall_8ns.txt]]
    near [model::fall_tau [ook::column $table time] [ook::column $table v(out)] 51e-9 0.0] 8e-9 0.02e-9
} 1
test fall-final {measured against a final value of 0.1 V the same curve gives a shorter constant} {
    set table [ook::read_table [case model_fall_8ns.txt]]
    expr {[model::fall_tau [ook::column $table time] [ook::column $table v(out)] 51e-9 0.1] < 7e-9}
} 1
test fall-stuck {a fall that stops above 20 % fails} -body {
    set table [ook::read_table [case model_fall_stuck.txt]]
    model::fall_tau [ook::column $table time] [ook::column $table v(out)] 51e-9 0.0
} -returnCodes error -match glob -result "*never reaches 20 %*"
test fall-column {a table without the det column fails} -body {
    set table [ook::read_table [case model_fall_8ns.txt]]
    model::fall_tau [ook::column $table time] [ook::column $table v(det)] 51e-9 0.0
} -returnCodes error -match glob -result "*no column v(det)*"

# idle sink
test sink-known {two points of a 6 uA sink with a 0.1 V knee give both back} {
    set low [expr {6e-6 * (1 - exp(-0.07 / 0.1))}]
    set high [expr {6e-6 * (1 - exp(-0.44 / 0.1))}]
    set sink [model::sink 0.07 $low 0.44 $high]
    list [near [dict get $sink i_sink] 6e-6 1e-9] [near [dict get $sink v_sink] 0.1 1e-4]
} {1 1}
test sink-order {points given high before low fail} -body {
    model::sink 0.44 6e-6 0.07 3e-6
} -returnCodes error -match glob -result "*v_low < v_high*"
test sink-ratio {a lower point that carries more current fails} -body {
    model::sink 0.07 7e-6 0.44 6e-6
} -returnCodes error -match glob -result "*outside the knee*"

# inversion of the model's table
test invert-known {a value between two points is interpolated} {
    format %.3f [model::invert {1 2 4} {10 20 30} 25]
} 3.000
test invert-outside {a value beyond the table fails} -body {
    model::invert {1 2 4} {10 20 30} 31
} -returnCodes error -match glob -result "*outside the table*"
test invert-falling {a table that does not rise fails} -body {
    model::invert {1 2 4} {10 30 20} 15
} -returnCodes error -match glob -result "*does not rise*"

# rectifier law
test law-known {crests of a known law give its gain, offset and limit back} {
    set truth [dict create gain 8.0 offset 5e-3 limit 0.3]
    set amplitudes {0.012 0.02 0.03 0.05 0.08 0.12 0.2 0.3}
    set crests {}
    foreach amplitude $amplitudes {
        lappend crests [model::law $truth $amplitude]
    }
    set fit [model::fit_law $amplitudes $crests]
    list [near [dict get $fit gain] 8.0 0.01] [near [dict get $fit offset] 5e-3 2e-5] \
        [near [dict get $fit limit] 0.3 1e-3] [expr {[dict get $fit rms_db] < 0.01}]
} {1 1 1 1}
test law-knee {a knee softens the turn-on below a sharp law with the same offset} {
    set sharp [dict create gain 8.0 offset 5e-3 limit 0.3]
    set soft [dict create gain 8.0 offset 5e-3 knee 5e-3 limit 0.3]
    list [expr {[model::law $soft 0.005] > 0}] [expr {[model::law $sharp 0.005] == 0}] \
        [near [model::law $soft 0.3] [model::law $sharp 0.3] 5e-3]
} {1 1 1}
test law-negative {a negative crest fails} -body {
    model::fit_law {0.01 0.02 0.03 0.04} {0.1 -0.2 0.3 0.4}
} -returnCodes error -match glob -result "*positive*"
test law-short {three points are too few} -body {
    model::fit_law {0.01 0.02 0.03} {0.1 0.2 0.3}
} -returnCodes error -match glob -result "*at least 4*"

# damped Gauss-Newton
test least-squares-known {a quadratic through known points is found from zero} {
    set ::xs {0.1 0.3 0.5 0.7 0.9 1.1}
    proc quadratic {points} {
        set results {}
        foreach point $points {
            lassign $point a b
            set residuals {}
            foreach x $::xs {
                lappend residuals [expr {$a * $x + $b * $x * $x - (2.0 * $x - 0.5 * $x * $x)}]
            }
            lappend results $residuals
        }
        return $results
    }
    set fit [model::least_squares quadratic {0 0} {1e-3 1e-3} 6]
    lassign [dict get $fit parameters] a b
    list [near $a 2.0 1e-4] [near $b -0.5 1e-4] [expr {[dict get $fit cost] < 1e-8}]
} {1 1 1}

# step comparison
test step-error-high {a model step twice the transistors' is 6.02 dB, and the worst is picked} {
    set error [model::step_error {0.1 0.2} {0.1 0.1}]
    list [format %.2f [dict get $error error_db]] [format %.2f [dict get $error signed_db]] [dict get $error index]
} {6.02 6.02 1}
test step-error-low {in the other order the worst is the first, and low} {
    set error [model::step_error {0.1 0.11} {0.2 0.1}]
    list [format %.2f [dict get $error error_db]] [format %.2f [dict get $error signed_db]] [dict get $error index]
} {6.02 -6.02 0}
test step-error-larger-wins {a larger low difference wins over a smaller high one} {
    dict get [model::step_error {0.11 0.1} {0.1 0.2}] index
} 1
test step-error-zero {a step that is not positive fails} -body {
    model::step_error {0.1 0.0} {0.1 0.1}
} -returnCodes error -match glob -result "*not positive*"
test step-error-length {unequal lists fail} -body {
    model::step_error {0.1 0.2} {0.1}
} -returnCodes error -match glob -result "*against*"
test step-error-garbled {a word among the steps fails} -body {
    model::step_error {0.1 nan} {0.1 0.1}
} -returnCodes error -match glob -result "*not a number*"
test steps-window {det 0.3 V above a 0.1 V rep gives a 0.2 V step in each window} {
    set times {}
    set det {}
    set rep {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend det [expr {$i < 100 ? 0.3 : 0.4}]
        lappend rep 0.1
    }
    set table [dict create time $times v(det) $det v(rep) $rep]
    set steps [model::steps $table {90e-9 190e-9} 30e-9]
    list [format %.3f [lindex $steps 0]] [format %.3f [lindex $steps 1]]
} {0.200 0.300}

# level plan
test level-amplitude {-48 dBm at 40 dB of gain is 126 mV at the rect pins} {
    format %.1f [expr {[model::pin_amplitude -48 40] * 1e3}]
} 125.9
test level-plan-overlap {a level in two planned ranges is taken at both settings} {
    set plan [model::level_plan {-38} [dict create 40 {-48 -36.4} 20 {-40.5 -16.4}] [dict create 40 40 20 20]]
    list [llength $plan] [lindex $plan 0 1] [lindex $plan 1 1]
} {2 40 20}
test level-plan-gap {a level that no setting covers fails} -body {
    model::level_plan {-50} [dict create 40 {-48 -36.4}] [dict create 40 40]
} -returnCodes error -match glob -result "*no setting covers*"
test level-plan-gain {a setting without a measured gain fails} -body {
    model::level_plan {-40} [dict create 40 {-48 -36.4}] [dict create 20 20]
} -returnCodes error -match glob -result "*no gain*"

# storage-capacitor window
test window-full-period {with no conduction the ripple bound is the plan's 7.24 ns} {
    format %.2f [expr {[model::ripple_rc 1e-9 $ut 0.1] * 1e9}]
} 7.24
test window-half-period {m ut equal to the crest leaves the follower off for half a period} {
    format %.3f [expr {[model::off_time [expr {0.1 / $ut}] $ut 0.1] * 1e9}]
} 1.042
test window-always-on {m ut of twice the crest or more keeps the follower on} {
    model::off_time [expr {0.25 / $ut}] $ut 0.1
} 0.0
test window-larger-m {a larger m gives a smaller ripple bound} {
    expr {[model::ripple_rc 3.0 $ut 0.1] < [model::ripple_rc 1.5 $ut 0.1]}
} 1
test window-fall {a fall to 30 % in 12.5 ns allows RC up to 10.38 ns} {
    format %.2f [expr {[model::fall_rc 12.5e-9] * 1e9}]
} 10.38

cleanupTests
