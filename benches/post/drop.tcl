# recovery after a level change 64 bits after the carrier start
#
# usage: tclsh benches/post/drop.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib ook.tcl]

# same latency as the prbs benches
set latency_s 6e-9
set window_bits 40

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set threshold [expr {0.5 * [ook::supply]}]
set period [expr {$ook::bit_ns * 1e-9}]
set drop_s [expr {$ook::carrier_start_s + $ook::drop_bits * $period}]

# the code must have settled before the drop for the figure to mean a recovery
set before [ook::codes $times [ook::column $table v(gain1)] [ook::column $table v(gain0)] \
    [list [expr {$drop_s - $period}]] $threshold]
set after [ook::codes $times [ook::column $table v(gain1)] [ook::column $table v(gain0)] \
    [list [lindex $times end]] $threshold]

# as many bits as the deck simulated after the drop
set count [expr {int((([lindex $times end] - $drop_s - $latency_s) / $period) - 0.5)}]
if {$count > $ook::after_drop_bits} {
    set count $ook::after_drop_bits
}
if {$count < 32 + $window_bits} {
    error "waveform ends $count bits after the drop, short of 32 bits and the window"
}
set bits [ook::sample_bits $times [ook::column $table v(data)] $drop_s $count $latency_s $threshold]
puts "recover_bits = [ook::recover_bits [lrange [ook::after_drop] 0 [expr {$count - 1}]] $bits $window_bits]"
puts "code_before = $before"
puts "code_after = $after"
