# bits of the segment at the strongest 40 dB input, and the detector's fall after the run of seven ones
#
# usage: tclsh benches/post/hi40.tcl WAVEFORM ?INSTANCE?
# INSTANCE holds det and zb (xafe in the chain benches, top for the core bench's own nodes)

source [file join [file dirname [info script]] .. lib ook.tcl]

# same latency as the prbs benches
set latency_s 6e-9

set instance [expr {[llength $argv] > 1 ? [lindex $argv 1] : "xafe"}]
set prefix [expr {$instance eq "top" ? "" : "$instance."}]

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set det [ook::column $table v(${prefix}det)]
set zb [ook::column $table v(${prefix}zb)]
set period [expr {$ook::bit_ns * 1e-9}]
set start [expr {$ook::carrier_start_s + $ook::preamble_bits * $period}]

set bits [ook::sample_bits $times [ook::column $table v(data)] $start $ook::segment_bits $latency_s \
    [expr {0.5 * [ook::supply]}]]
puts "correct_bits = [ook::count_correct [ook::segment] $bits]"

# the segment opens with seven ones; the carrier stops at the end of bit 6
set off [expr {$start + 7 * $period}]
set one [ook::mean $times $det [expr {$off - 2 * $period}] $off]
set zero [ook::mean $times $zb [expr {$off - 2 * $period}] $off]
puts "fall_ns = [format %.3f [expr {1e9 * [ook::fall_time $times $det $off $one $zero]}]]"
