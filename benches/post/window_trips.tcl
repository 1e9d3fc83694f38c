# held above zb where the window slicers switch on a rising ramp: the lower release and the upper trip
#
# usage: tclsh benches/post/window_trips.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib ook.tcl]

# the ramp of records/window_trips.sp starts here
set ramp_start_s 0.6e-6

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set zb [ook::column $table v(xafe.zb)]
set held [ook::column $table v(xafe.held)]
set threshold [expr {0.5 * [ook::supply]}]

set below [ook::column $table v(below)]
set above [ook::column $table v(above)]
if {[ook::value_at $times $below $ramp_start_s] < $threshold || [ook::value_at $times $above $ramp_start_s] > $threshold} {
    error "below is not set or above is not clear where the ramp starts"
}
set release [ook::first_below $times $below $ramp_start_s $threshold]
set trip [ook::first_above $times $above $ramp_start_s $threshold]
if {$trip < $release} {
    error "above trips before below releases on a rising ramp"
}
puts "below_release_mv = [format %.2f [expr {1e3 * ([ook::value_at $times $held $release] - [ook::value_at $times $zb $release])}]]"
puts "above_trip_mv = [format %.2f [expr {1e3 * ([ook::value_at $times $held $trip] - [ook::value_at $times $zb $trip])}]]"
