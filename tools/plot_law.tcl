# plots the detector law printed by the det_law bench at several corners
#
# usage: tclsh tools/plot_law.tcl PNG CORNER=RUNLOG ...

set png [lindex $argv 0]
set runs [lrange $argv 1 end]
if {$png eq {} || [llength $runs] == 0} {
    puts stderr "usage: tclsh tools/plot_law.tcl PNG CORNER=RUNLOG ..."
    exit 2
}
file mkdir [file dirname $png]
set data [file rootname $png].dat
set handle [open $data w]
set plots {}
set index 0
foreach run $runs {
    lassign [split $run =] corner log
    set source [open $log r]
    set rows 0
    foreach line [split [read $source] "\n"] {
        # law amplitude input_peak step zb rect_max det_pp
        if {[regexp {^law\s+(\S+)\s+(\S+)\s+(\S+)} $line -> amplitude input step]} {
            puts $handle "[expr {$input * 1e3}] [expr {$step * 1e3}]"
            incr rows
        }
    }
    close $source
    if {$rows == 0} {
        puts stderr "$log has no law lines"
        exit 1
    }
    puts $handle "\n"
    lappend plots "\"$data\" index $index using 1:2 with linespoints title \"$corner\" noenhanced"
    incr index
}
close $handle

exec gnuplot << "set terminal pngcairo size 640,420 font \"sans,10\"
set output \"$png\"
set grid
set key left top
set xlabel \"differential peak at the rect pins (mV)\"
set ylabel \"det - zb (mV)\"
plot [join $plots ", "]
"
file delete $data
puts "wrote $png"
