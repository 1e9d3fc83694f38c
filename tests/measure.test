package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib ook.tcl]
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

# run a post script as the sign-off tool would, and return what it printed
proc post {script args} {
    set env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_VDD) 1.8
    return [exec tclsh [file join $::root benches post $script] {*}$args 2>@1]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# sequences
test prbs7-start {the seed of all ones opens with seven ones and six zeros} {
    join [ook::prbs7 14] ""
} 11111110000001
test prbs7-period {the sequence repeats after 127 bits and not before} {
    set bits [ook::prbs7 254]
    list [expr {[lrange $bits 0 126] eq [lrange $bits 127 end]}] \
        [expr {[lrange $bits 0 62] eq [lrange $bits 63 125]}]
} {1 0}
test segment-runs {the segment holds the run of seven ones and the run of six zeros} {
    string first 1111111000000 [join [ook::segment] ""]
} 0
test prbs7-seed {a zero seed is refused} -body {
    ook::prbs7 8 0
} -returnCodes error -match glob -result "*seed*"

# bit counting
test bits-good {a perfect link gives all 40 bits and no data before the carrier} {
    post prbs.tcl [case data_good.txt]
} "correct_bits = 40\nidle_edges = 0"
test bits-late {a link one bit late loses the bits at every edge} {
    set text [post prbs.tcl [case data_late.txt]]
    regexp {correct_bits = (\d+)} $text -> count
    expr {$count < 30}
} 1
test bits-count {count_correct counts matches, not mismatches} {
    ook::count_correct {1 0 1 1} {1 1 1 0}
} 2
test bits-length {unequal lengths fail} -body {
    ook::count_correct {1 0 1} {1 0}
} -returnCodes error -match glob -result "*bits*"
test bits-garbled {a garbled waveform fails} -body {
    post prbs.tcl [case garbled.txt]
} -returnCodes error -match glob -result "*line*"
test bits-missing {a missing waveform fails} -body {
    post prbs.tcl [case no_such_file.txt]
} -returnCodes error -match glob -result "*no waveform file*"
test bits-empty {a waveform without data fails} -body {
    post prbs.tcl [case empty.txt]
} -returnCodes error -match glob -result "*no data*"
test bits-column {a waveform without v(data) fails} -body {
    post prbs.tcl [case no_data_column.txt]
} -returnCodes error -match glob -result "*no column v(data)*"
test bits-vdd {the threshold needs the corner's supply} -body {
    unset -nocomplain ::env(SIGNOFF_VDD)
    exec tclsh [file join $root benches post prbs.tcl] [case data_good.txt]
} -returnCodes error -match glob -result "*SIGNOFF_VDD*"

# the hi40 and core post: bits and fall after the opening run of ones, from the chain's or the core's nodes
test post-fall-chain {the chain's columns give all bits and 8 ns times ln(1/0.3)} {
    set text [post hi40.tcl [case link_fall_chain.txt]]
    regexp {correct_bits = (\d+)} $text -> count
    regexp {fall_ns = ([0-9.]+)} $text -> fall
    list $count [expr {abs($fall - 8 * log(1 / 0.3)) < 0.1}]
} {40 1}
test post-fall-core {the core's own nodes give the same} {
    set text [post hi40.tcl [case link_fall_core.txt] top]
    regexp {correct_bits = (\d+)} $text -> count
    regexp {fall_ns = ([0-9.]+)} $text -> fall
    list $count [expr {abs($fall - 8 * log(1 / 0.3)) < 0.1}]
} {40 1}
test post-fall-names {the chain's names on the core's waveform fail} -body {
    post hi40.tcl [case link_fall_core.txt]
} -returnCodes error -match glob -result "*no column v(xafe.det)*"

# fall and ripple
test fall-8ns {an 8 ns exponential falls to 30 percent in 8 ns times ln(1/0.3)} {
    set table [ook::read_table [case fall_8ns.txt]]
    set fall [ook::fall_time [ook::column $table time] [ook::column $table v(det)] 10e-9 0.2 0.1]
    near $fall [expr {8e-9 * log(1 / 0.3)}] 0.05e-9
} 1
test fall-fraction {a looser fraction gives a shorter fall} {
    set table [ook::read_table [case fall_8ns.txt]]
    set fall [ook::fall_time [ook::column $table time] [ook::column $table v(det)] 10e-9 0.2 0.1 0.5]
    near $fall [expr {8e-9 * log(2)}] 0.05e-9
} 1
test fall-sign {a one level below the zero level fails} -body {
    set table [ook::read_table [case fall_8ns.txt]]
    ook::fall_time [ook::column $table time] [ook::column $table v(det)] 10e-9 0.1 0.2
} -returnCodes error -match glob -result "*not above*"
test fall-never {a signal that never falls fails} -body {
    ook::fall_time {0 1e-9 2e-9} {0.2 0.2 0.2} 0 0.2 0.1
} -returnCodes error -match glob -result "*never falls*"
test ripple-20 {20 mV peak-to-peak on a 100 mV step is 0.2} {
    set table [ook::read_table [case ripple_20pct.txt]]
    set ratio [ook::ripple_ratio [ook::column $table time] [ook::column $table v(det)] 2e-9 18e-9 0.1]
    near $ratio 0.2 0.005
} 1
test ripple-zero {a zero level above the signal fails} -body {
    set table [ook::read_table [case ripple_20pct.txt]]
    ook::ripple_ratio [ook::column $table time] [ook::column $table v(det)] 2e-9 18e-9 0.3
} -returnCodes error -match glob -result "*no step*"
test extremes-order {extremes find the low and the high in either order} {
    list [ook::extremes {0 1 2 3} {0.1 0.5 0.2 0.3} 0 3] [ook::extremes {0 1 2 3} {0.5 0.1 0.3 0.2} 0 3]
} {{0.1 0.5} {0.1 0.5}}

# agc settling
test settle-steps {settling counts the bits until the final code holds} {
    list [ook::settle_bits {0 0 1 1 2 2 2} 2] [ook::settle_bits {0 2 1 1 2 2 2} 2]
} {4 4}
test settle-late {a code that returns after leaving counts from its last arrival} {
    list [ook::settle_bits {0 1 2 2 1 2 2} 2] [ook::settle_bits {0 1 2 1 2 2 2} 2]
} {5 4}
test settle-never {a code that never ends at its final value gives the run's length} {
    list [ook::settle_bits {0 1 2 2 1} 2] [ook::settle_bits {0 0 0 0 0} 2]
} {5 5}
test settle-hold {a final code held for fewer than the hold bits gives the run's length} {
    list [ook::settle_bits {0 1 2 2 2 2 2} 2 5] [ook::settle_bits {0 1 2 2 2 2 2} 2 6] \
        [ook::settle_bits {0 2 2 2 1 2 2} 2 3] [ook::settle_bits {0 2 2 1 2 2 2} 2 3]
} {2 7 7 4}
test settle-hold-garbled {a hold longer than the run fails} -body {
    ook::settle_bits {0 1 2} 2 4
} -returnCodes error -match glob -result "*does not fit*"
test settle-empty {no code samples fail} -body {
    ook::settle_bits {} 2
} -returnCodes error -match glob -result "*no code*"

cleanupTests
