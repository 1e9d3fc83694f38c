# held at the end of fast mode against det's one level, and its largest move in the 100 ns after
#
# usage: tclsh benches/post/hold.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib ook.tcl]

# one bits of the preamble start every 50 ns from the carrier start; levels are read over the last 12 ns of a
# bit, after det's rise or fall
set period [expr {$ook::bit_ns * 1e-9}]
set read_s 12e-9
set kick_s 100e-9

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set det [ook::column $table v(xafe.det)]
set zb [ook::column $table v(xafe.zb)]
set held [ook::column $table v(xafe.held)]
set half [expr {0.5 * [ook::supply]}]

set fast [ook::column $table v(fast)]
set fast_end [ook::first_below $times $fast [ook::first_above $times $fast 0 $half] $half]

# the last one bit before fast mode ends and the zero bit before it
set bits [expr {int(floor(($fast_end - $ook::carrier_start_s) / $period + 1e-6))}]
if {$bits < 3} {
    error "fast mode ends [format %.3g $fast_end] s, before three preamble bits"
}
set last_one [expr {$bits - 1 - (($bits - 1) % 2)}]
set one_to [expr {$ook::carrier_start_s + ($last_one + 1) * $period}]
set zero_to [expr {$one_to - $period}]
set one [expr {[ook::mean $times $det [expr {$one_to - $read_s}] $one_to] - \
    [ook::mean $times $zb [expr {$one_to - $read_s}] $one_to]}]
set zero [expr {[ook::mean $times $det [expr {$zero_to - $read_s}] $zero_to] - \
    [ook::mean $times $zb [expr {$zero_to - $read_s}] $zero_to]}]
set step [expr {$one - $zero}]
if {$step <= 0} {
    error "no detector step in the preamble"
}

set at_end [expr {[ook::value_at $times $held $fast_end] - [ook::value_at $times $zb $fast_end]}]
puts "step_mv = [format %.2f [expr {1e3 * $step}]]"
puts "hold_error_pct = [format %.2f [expr {100 * ($at_end - $one) / $step}]]"

# held's largest move away from its value when fast mode ends
lassign [ook::extremes $times $held $fast_end [expr {$fast_end + $kick_s}]] low high
set reference [ook::value_at $times $held $fast_end]
set kick [expr {max($high - $reference, $reference - $low)}]
puts "hold_kick_pct = [format %.2f [expr {100 * $kick / $step}]]"
