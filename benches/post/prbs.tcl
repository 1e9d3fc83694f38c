# bits of the checked segment, sampled at bit centre plus a fixed latency
#
# usage: tclsh benches/post/prbs.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib ook.tcl]

# detector rise and slicer delay; fixed, never searched for
set latency_s 6e-9

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set threshold [expr {0.5 * [ook::supply]}]
set start [expr {$ook::carrier_start_s + $ook::preamble_bits * $ook::bit_ns * 1e-9}]
set bits [ook::sample_bits [ook::column $table time] [ook::column $table v(data)] $start \
    $ook::segment_bits $latency_s $threshold]
puts "correct_bits = [ook::count_correct [ook::segment] $bits]"
