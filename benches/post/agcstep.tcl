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

# the code once a bit over the whole run; it counts as final only when it holds for the last
# agcstep_hold_bits, twice the controller's below timer
set end_s [expr {$step_s + $ook::agcstep_bits * $period}]
if {[lindex $times end] < $end_s - 1e-12} {
    error "the run ends at [lindex $times end] s, before $end_s s"
}
set samples {}
for {set i 0} {$i < $ook::agcstep_bits} {incr i} {
    lappend samples [expr {$step_s + $i * $period}]
}
set codes [ook::codes $times [ook::column $table v(gain1)] [ook::column $table v(gain0)] $samples $threshold]
puts "settle_bits = [ook::settle_bits $codes $final_code $ook::agcstep_hold_bits]"
puts "code_changes = [ook::code_changes $codes]"

set bits [ook::sample_bits $times [ook::column $table v(data)] $segment_s $ook::segment_bits $latency_s $threshold]
puts "correct_bits = [ook::count_correct [ook::segment] $bits]"
