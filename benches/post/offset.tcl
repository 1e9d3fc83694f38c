# residual offset of the data decision referred to det, over the -48 dBm step, and the window trips
#
# usage: tclsh benches/post/offset.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib ook.tcl]

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set det [ook::column $table v(xafe.det)]
set zb [ook::column $table v(xafe.zb)]
set mid [ook::column $table v(xafe.mid)]
set held [ook::column $table v(xafe.held)]
set threshold [expr {0.5 * [ook::supply]}]

# idle and -48 dBm levels
set zero [ook::mean $times $det 100e-9 190e-9]
set one [ook::mean $times $det 0.8e-6 1.0e-6]
set mid_steady [ook::mean $times $mid 0.8e-6 1.0e-6]
set step [expr {$one - $zero}]
if {$step <= 0} {
    error "no detector step at -48 dBm"
}

# static error of mid, and the slicer's own offset where data falls on the linear fall
set trip [ook::first_below $times [ook::column $table v(data)] 1.0e-6 $threshold]
set slicer [expr {[ook::value_at $times $det $trip] - [ook::value_at $times $mid $trip]}]
set offset [expr {$mid_steady - 0.5 * ($one + $zero) + $slicer}]
puts "offset_ratio = [format %.5f [expr {$offset / $step}]]"
puts "step_mv = [format %.2f [expr {1e3 * $step}]]"

# held above zb where the window slicers switch on the rising ramp
set release [ook::first_below $times [ook::column $table v(below)] 1.5e-6 $threshold]
set trip_above [ook::first_above $times [ook::column $table v(above)] 1.5e-6 $threshold]
puts "below_release_mv = [format %.2f [expr {1e3 * ([ook::value_at $times $held $release] - [ook::value_at $times $zb $release])}]]"
puts "above_trip_mv = [format %.2f [expr {1e3 * ([ook::value_at $times $held $trip_above] - [ook::value_at $times $zb $trip_above])}]]"
