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

# stack law
proc stack_curve {i_spec v_th n r_stack} {
    set currents {}
    set volts {}
    for {set k 0} {$k <= 60} {incr k} {
        set current [expr {1e-7 * pow(10, $k / 20.0)}]
        lappend currents $current
        set inversion [model::inversion [expr {$current / $i_spec}]]
        lappend volts [expr {$v_th + 2 * $n * $::ut * $inversion + $r_stack * $current}]
    }
    return [list $currents $volts]
}
test inversion-limits {the inversion function is ln(i / i_spec) / 2 in weak and sqrt(i / i_spec) in strong inversion} {
    list [format %.4f [expr {[model::inversion 1e-10] - 0.5 * log(1e-10)}]] [format %.4f [model::inversion 1e4]]
} {0.0000 100.0000}
test stack-known {a law of 2 uA, 0.3 V, n 1.3 and 2 kohm is found again from 1 uA up} {
    lassign [stack_curve 2e-6 0.3 1.3 2e3] currents volts
    set fit [model::stack_fit $currents $volts $ut 1e-6]
    list [near [dict get $fit i_spec] 2e-6 2e-8] [near [dict get $fit v_th] 0.3 1e-3] \
        [near [dict get $fit n] 1.3 0.01] [near [dict get $fit r_stack] 2e3 20] [expr {[dict get $fit rms] < 1e-5}]
} {1 1 1 1 1}
test stack-negative-r {a curve that needs a negative series resistance is fitted with none} {
    lassign [stack_curve 2e-6 0.3 1.3 -500] currents volts
    dict get [model::stack_fit $currents $volts $ut 1e-6] r_stack
} 0.0
test stack-few {a floor above most of the curve leaves too few points} -body {
    lassign [stack_curve 2e-6 0.3 1.3 2e3] currents volts
    model::stack_fit $currents $volts $ut 50e-6
} -returnCodes error -match glob -result "*I-V points carry*"
test stack-garbled {a word among the volts fails} -body {
    lassign [stack_curve 2e-6 0.3 1.3 2e3] currents volts
    lset volts 10 open
    model::stack_fit $currents $volts $ut 1e-6
} -returnCodes error -match glob -result "*not a number*"
test stack-volt {the drop at i_spec is v_th + 2 n UT ln(e - 1) + r i} {
    set stack [dict create i_spec 2e-6 v_th 0.3 n 1.3 r_stack 1e3]
    near [model::stack_volt $stack 2e-6 $ut] [expr {0.3 + 2 * 1.3 * $ut * log(exp(1) - 1) + 2e-3}] 1e-9
} 1
test stack-through {a law of another i_spec and n still drops 0.5 V at the rest current} {
    set rest [dict create current 10e-6 volt 0.5 r_stack 1e3]
    set law [model::stack_through $rest 4e-6 0.8 $ut]
    set stack [dict create i_spec 4e-6 v_th [dict get $law v_th] n 0.8 r_stack 1e3]
    list [near [model::stack_volt $stack 10e-6 $ut] 0.5 1e-9] \
        [near [dict get $law v_th] [expr {0.49 - 1.6 * $ut * [model::inversion 2.5]}] 1e-9]
} {1 1}
test stack-through-zero {a zero specific current fails} -body {
    model::stack_through [dict create current 10e-6 volt 0.5 r_stack 1e3] 0 0.8 $ut
} -returnCodes error -match glob -result "*positive i_spec*"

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

# rectifier law
test drive-zero {no input gives no drive, whatever the offset} {
    set law [dict create gain 8.0 offset 5e-3 knee 20e-3 limit 0.3]
    near [model::drive $law 0.0] 0.0 1e-12
} 1
test drive-linear {far above the knee the drive rises at the gain} {
    set law [dict create gain 8.0 offset 5e-3 knee 1e-3 limit 0.3]
    format %.4f [expr {([model::drive $law 0.2] - [model::drive $law 0.1]) / 0.1}]
} 8.0000
test drive-exponential {far below the offset the drive falls to its floor, gain knee exp(-offset / knee) below zero} {
    set law [dict create gain 8.0 offset 0.1 knee 10e-3 limit 0.3]
    near [model::drive $law -0.5] [expr {-8.0 * 10e-3 * log(1 + exp(-10.0))}] 1e-9
} 1
test drive-sign {below the knee the positive half exceeds its mirror by exp(v / knee)} {
    set law [dict create gain 8.0 offset 0.2 knee 10e-3 limit 0.3]
    format %.3f [expr {[model::drive $law 0.01] / -[model::drive $law -0.01]}]
} 2.718
test load-square {the load is twice the swing where the swing reaches the limit, and linear below zero} {
    set law [dict create gain 8.0 offset 0 knee 1e-3 limit 0.3]
    list [format %.3f [model::load $law 0.3]] [format %.3f [model::load $law -0.3]]
} {0.600 -0.300}
test rect-crest-linear {a linear law behind a 0.9 ns pole gives g a / |1 + j w tau| at 480 MHz} {
    set law [dict create gain 10.0 offset -1.0 knee 1e-3 limit 1e6]
    set omega [expr {2 * acos(-1) * 480e6}]
    near [model::rect_crest $law 0.9e-9 0.01] [expr {0.1 / sqrt(1 + pow($omega * 0.9e-9, 2))}] 2e-5
} 1
test rect-crest-fast {a pole far above the carrier gives the static crest, compressed by the diode} {
    set law [dict create gain 10.0 offset -1.0 knee 1e-3 limit 0.1]
    # 0.1 V of drive on swing (1 + swing / 0.1) gives a swing of 0.0618 V
    near [model::rect_crest $law 1e-12 0.01 4 2048] [expr {0.05 * (sqrt(5) - 1)}] 2e-4
} 1
test rect-crest-tau {a zero time constant fails} -body {
    model::rect_crest [dict create gain 10.0 offset 0 knee 1e-2 limit 1] 0 0.01
} -returnCodes error -match glob -result "*positive time constant*"
test rect-crest-missing {a law without its limit fails} -body {
    model::rect_crest [dict create gain 10.0 offset 0 knee 1e-2] 1e-9 0.01
} -returnCodes error -match glob -result "*no limit*"
test rect-crest-garbled {a word for the gain fails} -body {
    model::rect_crest [dict create gain ten offset 0 knee 1e-2 limit 1] 1e-9 0.01
} -returnCodes error -match glob -result "*not a number*"

# crests of the swing sweep
proc crest_table {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        # 10 mV about 0.5 V up to 100 ns, then 30 mV
        set amplitude [expr {$t <= 100e-9 ? 0.01 : 0.03}]
        lappend values [expr {0.5 + $amplitude * sin(2 * acos(-1) * 480e6 * $t)}]
    }
    return [dict create time $times v(rect) $values]
}
test crests-known {two dwells of 10 and 30 mV about 0.5 V give crests of 10 and 30 mV} {
    set crests [model::crests [crest_table] {100e-9 200e-9} 30e-9 v(rect) 0.5]
    list [near [lindex $crests 0] 0.01 2e-4] [near [lindex $crests 1] 0.03 5e-4]
} {1 1}
test crests-order {the crests follow the order of the end times} {
    set crests [model::crests [crest_table] {200e-9 100e-9} 30e-9 v(rect) 0.5]
    expr {[lindex $crests 0] > 2 * [lindex $crests 1]}
} 1
test crests-empty {a window beyond the table fails} -body {
    model::crests [crest_table] {300e-9} 30e-9 v(rect) 0.5
} -returnCodes error -match glob -result "*no v(rect) sample*"
test crests-column {a table without rect fails} -body {
    model::crests [crest_table] {100e-9} 30e-9 v(det) 0.5
} -returnCodes error -match glob -result "*no column v(det)*"
test crests-garbled {a word among the values fails} -body {
    set table [crest_table]
    set values [dict get $table v(rect)]
    lset values 5 high
    dict set table v(rect) $values
    model::crests $table {100e-9} 30e-9 v(rect) 0.5
} -returnCodes error -match glob -result "*not a number*"
test ends-known {three dwells of 80 ns after 150 ns of rest end at 230, 310 and 390 ns} {
    lmap end [model::ends 3 150e-9 80e-9] {format %.0f [expr {$end * 1e9}]}
} {230 310 390}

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
