# bits of the checked segment, sampled at bit centre plus a fixed latency
#
# usage: tclsh benches/post/prbs.tcl WAVEFORM ?zb?

source [file join [file dirname [info script]] .. lib ook.tcl]

# detector rise and slicer delay; fixed, never searched for
set latency_s 6e-9

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set threshold [expr {0.5 * [ook::supply]}]
set start [expr {$ook::carrier_start_s + $ook::preamble_bits * $ook::bit_ns * 1e-9}]
set bits [ook::sample_bits [ook::column $table time] [ook::column $table v(data)] $start \
    $ook::segment_bits $latency_s $threshold]
puts "correct_bits = [ook::count_correct [ook::segment] $bits]"

# zb over the whole segment (carrier ripple and the droop after bursts) over the step, on request
if {[lindex $argv 1] eq "zb"} {
    set times [ook::column $table time]
    set det [ook::column $table v(xrx.xafe.det)]
    set zb [ook::column $table v(xrx.xafe.zb)]
    set period [expr {$ook::bit_ns * 1e-9}]
    set step [ook::step $times $det $zb [expr {$start + 4 * $period}] [expr {$start + 6.8 * $period}] \
        [expr {$start + 10.8 * $period}] [expr {$start + 12.8 * $period}]]
    set end [expr {$start + $ook::segment_bits * $period}]
    puts "zb_pp_ratio = [format %.4f [ook::pp_ratio $times $zb $start $end $step]]"
} elseif {[llength $argv] > 1} {
    error "unknown option [lindex $argv 1]"
}
