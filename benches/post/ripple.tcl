# peak-to-peak carrier ripple on det over the step, for a steady carrier
#
# usage: tclsh benches/post/ripple.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib ook.tcl]

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set det [ook::column $table v(xafe.det)]

# zero level before the carrier, ripple once the hold has left fast mode
set zero [ook::mean $times $det 100e-9 190e-9]
set ratio [ook::ripple_ratio $times $det 1.0e-6 1.25e-6 $zero]
puts "ripple_ratio = [format %.4f $ratio]"
