# bits of the checked segment, sampled at bit centre plus a fixed latency
#
# usage: tclsh benches/post/prbs.tcl WAVEFORM ?zb? ?mid?

source [file join [file dirname [info script]] .. lib ook.tcl]

# detector rise and slicer delay; fixed, never searched for
set latency_s 6e-9

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set threshold [expr {0.5 * [ook::supply]}]
set start [expr {$ook::carrier_start_s + $ook::preamble_bits * $ook::bit_ns * 1e-9}]
set bits [ook::sample_bits [ook::column $table time] [ook::column $table v(data)] $start \
    $ook::segment_bits $latency_s $threshold]
puts "correct_bits = [ook::count_correct [ook::segment] $bits]"

# data with no carrier, from 100 ns to the carrier start: runs at or above 10 % of the supply count edges,
# glitches and intermediate levels alike. The first 100 ns are left out because the bench starts from an
# operating point with held near 0.9 V and zb still settling until about 85 ns.
set times [ook::column $table time]
set idle_from 100e-9
puts "idle_edges = [ook::runs_above $times [ook::column $table v(data)] $idle_from $ook::carrier_start_s \
    [expr {0.1 * [ook::supply]}]]"

set options [lrange $argv 1 end]
foreach option $options {
    if {$option ni {zb mid}} {
        error "unknown option $option"
    }
}
set period [expr {$ook::bit_ns * 1e-9}]
set end [expr {$start + $ook::segment_bits * $period}]

if {"zb" in $options || "mid" in $options} {
    set det [ook::column $table v(xrx.xafe.det)]
    set zb [ook::column $table v(xrx.xafe.zb)]
    set step [ook::step $times $det $zb [expr {$start + 4 * $period}] [expr {$start + 6.8 * $period}] \
        [expr {$start + 10.8 * $period}] [expr {$start + 12.8 * $period}]]
}
# zb over the whole segment (carrier ripple and the droop after bursts) over the step, on request
if {"zb" in $options} {
    puts "zb_pp_ratio = [format %.4f [ook::pp_ratio $times $zb $start $end $step]]"
}

# mid above zb as a share of the step, from 0.5 us after fast mode falls to the end of the segment
if {"mid" in $options} {
    set fast [ook::column $table v(xrx.fast)]
    set half [expr {0.5 * [ook::supply]}]
    set fast_end [ook::first_below $times $fast [ook::first_above $times $fast 0 $half] $half]
    set from [expr {$fast_end + 0.5e-6}]
    if {$from >= $end} {
        error "fast mode ends too late to judge mid before the segment ends"
    }
    set share {}
    foreach t $times m [ook::column $table v(xrx.xafe.mid)] z $zb {
        if {$t >= $from && $t <= $end} {
            lappend share [expr {($m - $z) / $step}]
        }
    }
    puts "mid_share_min_pct = [format %.1f [expr {100 * [tcl::mathfunc::min {*}$share]}]]"
    puts "mid_share_max_pct = [format %.1f [expr {100 * [tcl::mathfunc::max {*}$share]}]]"
}
