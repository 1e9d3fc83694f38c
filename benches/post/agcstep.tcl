# agc settling after the -48 to -8 dBm step, and the bits of the segment that follows
#
# usage: tclsh benches/post/agcstep.tcl WAVEFORM [RUN_BITS]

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

# bits watched after the step: agcstep_bits, or more for the long record of the hold
set run_bits $ook::agcstep_bits
if {[llength $argv] > 1} {
    set run_bits [lindex $argv 1]
    if {![string is integer -strict $run_bits] || $run_bits < $step_bits + $ook::segment_bits + $ook::agcstep_hold_bits} {
        error "a run of '$run_bits' bits after the step is not a whole number that covers the segment and the hold"
    }
}

# the code once a bit over the whole run; it counts as final only when it holds for the last
# agcstep_hold_bits, twice the controller's below timer
set end_s [expr {$step_s + $run_bits * $period}]
if {[lindex $times end] < $end_s - 1e-12} {
    error "the run ends at [lindex $times end] s, before $end_s s"
}
set samples {}
for {set i 0} {$i < $run_bits} {incr i} {
    lappend samples [expr {$step_s + $i * $period}]
}
set codes [ook::codes $times [ook::column $table v(gain1)] [ook::column $table v(gain0)] $samples $threshold]
puts "settle_bits = [ook::settle_bits $codes $final_code $ook::agcstep_hold_bits]"
puts "code_changes = [ook::code_changes $codes]"

set bits [ook::sample_bits $times [ook::column $table v(data)] $segment_s $ook::segment_bits $latency_s $threshold]
puts "correct_bits = [ook::count_correct [ook::segment] $bits]"
