# acquisition from reset: the segment 64 bits after the carrier start, and the gain changes on the way
#
# usage: tclsh benches/post/acquire.tcl WAVEFORM [FILLER_BITS]

source [file join [file dirname [info script]] .. lib ook.tcl]

# same latency as the prbs benches
set latency_s 6e-9
set code_step_s 5e-9

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set gain1 [ook::column $table v(gain1)]
set gain0 [ook::column $table v(gain0)]
set threshold [expr {0.5 * [ook::supply]}]
set period [expr {$ook::bit_ns * 1e-9}]

# the long records run the same measure after more filler
set filler_bits $ook::acquire_bits
if {[llength $argv] > 1} {
    set filler_bits [lindex $argv 1]
    if {![string is integer -strict $filler_bits] || $filler_bits < 1} {
        error "filler of '$filler_bits' bits is not a positive whole number"
    }
}
set segment_s [expr {$ook::carrier_start_s + $filler_bits * $period}]
set segment_end_s [expr {$segment_s + $ook::segment_bits * $period}]

# code from the carrier start to the end of the segment, finely sampled
set sample_times {}
for {set t $ook::carrier_start_s} {$t <= $segment_end_s} {set t [expr {$t + $code_step_s}]} {
    lappend sample_times $t
}
set codes [ook::codes $times $gain1 $gain0 $sample_times $threshold]
set final_code [lindex $codes end]
set changes [ook::code_changes $codes]

set segment_codes {}
foreach t $sample_times code $codes {
    if {$t >= $segment_s} {
        lappend segment_codes $code
    }
}
set code_holds [expr {[lsort -unique $segment_codes] eq $final_code ? 1 : 0}]

set bits [ook::sample_bits $times [ook::column $table v(data)] $segment_s $ook::segment_bits $latency_s $threshold]
puts "correct_bits = [ook::count_correct [ook::segment] $bits]"
puts "code_holds = $code_holds"
puts "final_code = $final_code"
puts "gain_changes = $changes"
puts "extra_changes = [expr {$changes - $final_code}]"
