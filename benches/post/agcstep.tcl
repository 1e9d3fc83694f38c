# agc settling after the -48 to -8 dBm step, and the bits of the segment that follows
#
# usage: tclsh benches/post/agcstep.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib ook.tcl]

# same latency as the prbs benches
set latency_s 6e-9
set step_bits 32
set final_code 2

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set threshold [expr {0.5 * [ook::supply]}]
set period [expr {$ook::bit_ns * 1e-9}]

# the step comes 32 bits after the carrier starts
set step_s [expr {$ook::carrier_start_s + 32 * $period}]
set segment_s [expr {$step_s + $step_bits * $period}]

set codes {}
set gain1 [ook::column $table v(gain1)]
set gain0 [ook::column $table v(gain0)]
for {set i 0} {$i <= $step_bits + $ook::segment_bits} {incr i} {
    set t [expr {$step_s + $i * $period}]
    set high [expr {[ook::value_at $times $gain1 $t] > $threshold}]
    set low [expr {[ook::value_at $times $gain0 $t] > $threshold}]
    lappend codes [expr {2 * $high + $low}]
}
puts "settle_bits = [ook::settle_bits $codes $final_code]"

set bits [ook::sample_bits $times [ook::column $table v(data)] $segment_s $ook::segment_bits $latency_s $threshold]
puts "correct_bits = [ook::count_correct [ook::segment] $bits]"
