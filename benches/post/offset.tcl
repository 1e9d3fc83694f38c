# residual offset of the data decision referred to det, over the -48 dBm step
#
# usage: tclsh benches/post/offset.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib ook.tcl]

# a level counts as settled when its drift, carried on for one divider time constant, stays under this part
# of the step, which is under a fifth of the offset limit
set settle_tau_s 2.5e-6
set settle_part 0.03

# the bench's burst: levels are read over the last 0.3 us before det falls linearly to nothing over 0.4 us, and
# data is watched over 1 us with no carrier from 0.1 us after the fall
set burst_end_s 3.2e-6
set fall_s 400e-9
set read_s 300e-9
set idle_s 1e-6

# mean over a window, after checking that the two halves agree
proc settled_mean {label times values from to step} {
    set middle [expr {0.5 * ($from + $to)}]
    set early [ook::mean $times $values $from $middle]
    set late [ook::mean $times $values $middle $to]
    set drift [expr {($late - $early) / (0.5 * ($to - $from)) * $::settle_tau_s / $step}]
    puts "${label}_drift = [format %.5f $drift]"
    if {abs($drift) > $::settle_part} {
        error "$label is not settled between [format %.3g $from] and [format %.3g $to] s"
    }
    return [expr {0.5 * ($early + $late)}]
}

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set det [ook::column $table v(xafe.det)]
set zb [ook::column $table v(xafe.zb)]
set mid [ook::column $table v(xafe.mid)]
set held [ook::column $table v(xafe.held)]
set read_from [expr {$burst_end_s - $read_s}]
set fall_end [expr {$burst_end_s + $fall_s}]

# held's drift with data high, and data with no carrier after the burst
set drift [ook::drift $times $held $read_from $burst_end_s]
puts "hold_drift_mv_us = [format %.3f [expr {1e-3 * $drift}]]"
set idle_from [expr {$fall_end + 100e-9}]
puts "idle_edges = [ook::runs_above $times [ook::column $table v(data)] $idle_from [expr {$idle_from + $idle_s}] \
    [expr {0.1 * [ook::supply]}]]"

# idle and -48 dBm levels, where an unsettled level gives no offset figure but leaves the figures above, because
# the row then fails on that sample for want of a value
proc offset_figures {times det zb mid held data} {
    set read_from $::read_from
    set fall_end $::fall_end
    set zero_before [ook::mean $times $det 100e-9 190e-9]
    set one [ook::mean $times $det $read_from $::burst_end_s]
    set step [expr {$one - $zero_before}]
    if {$step <= 0} {
        error "no detector step at -48 dBm"
    }
    set zero [settled_mean zero $times $det 100e-9 190e-9 $step]
    set zero_after [ook::mean $times $det [expr {$fall_end + 50e-9}] [expr {$fall_end + 150e-9}]]
    if {abs($zero_after - $zero) > $::settle_part * $step} {
        error "zero level moved by [format %.2f [expr {1e3 * ($zero_after - $zero)}]] mV over the burst"
    }
    set one [settled_mean one $times $det $read_from $::burst_end_s $step]
    set mid_steady [settled_mean mid $times $mid $read_from $::burst_end_s $step]

    # static error of mid, and the slicer's own offset where data falls on the linear fall
    set trip [ook::first_below $times $data $::burst_end_s [expr {0.5 * [ook::supply]}]]
    set slicer [expr {[ook::value_at $times $det $trip] - [ook::value_at $times $mid $trip]}]
    set offset [expr {$mid_steady - 0.5 * ($one + $zero) + $slicer}]
    puts "offset_ratio = [format %.5f [expr {$offset / $step}]]"
    puts "step_mv = [format %.2f [expr {1e3 * $step}]]"
    puts "held_error_mv = [format %.2f [expr {1e3 * ([ook::mean $times $held $read_from $::burst_end_s] - $one)}]]"
    puts "zero_bus_error_mv = [format %.2f [expr {1e3 * ([ook::mean $times $zb $read_from $::burst_end_s] - $zero)}]]"
}

if {[catch {offset_figures $times $det $zb $mid $held [ook::column $table v(data)]} message]} {
    puts stderr "no offset figure: $message"
}
