# plots the storage-capacitor window against the ideality factor from runs of the model bench
#
# usage: tclsh tools/plot_window.tcl PNG CORNER=RUNLOG ...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ook.tcl]
source [file join $root benches lib model.tcl]

set png [lindex $argv 0]
set runs [lrange $argv 1 end]
if {$png eq {} || [llength $runs] == 0} {
    puts stderr "usage: tclsh tools/plot_window.tcl PNG CORNER=RUNLOG ..."
    exit 2
}

file mkdir [file dirname $png]
set data [file rootname $png].dat
set handle [open $data w]
set plots {}
set index 0
set colours {"#1f77b4" "#d62728" "#2ca02c" "#9467bd"}
set fall [expr {[model::fall_rc 12.5e-9] * 1e9}]
foreach run $runs {
    lassign [split $run =] corner log
    if {[catch {ook::read_figures $log {m_follower m_diode rc_ns crest_low_mv ut_mv}} values]} {
        puts stderr $values
        exit 1
    }
    set ut [expr {[dict get $values ut_mv] * 1e-3}]
    set crest [expr {[dict get $values crest_low_mv] * 1e-3}]
    set colour [lindex $colours [expr {$index / 2 % [llength $colours]}]]

    # ripple bound against m
    for {set step 0} {$step <= 100} {incr step} {
        set m [expr {1.0 + $step * 0.06}]
        puts $handle [format "%.3f %.4f" $m [expr {[model::ripple_rc $m $ut $crest] * 1e9}]]
    }
    puts $handle "\n"
    lappend plots "\"$data\" index $index using 1:2 with lines lw 2 lc rgb \"$colour\" title \"$corner ripple bound\" noenhanced"
    incr index

    # the corner's own RC at m without and with the stacked diode
    puts $handle [format "%.4f %.4f" [dict get $values m_follower] [dict get $values rc_ns]]
    puts $handle [format "%.4f %.4f" [dict get $values m_diode] [dict get $values rc_ns]]
    puts $handle "\n"
    lappend plots "\"$data\" index $index every ::0::0 using 1:2 with points pt 6 ps 2 lc rgb \"$colour\"\
        title \"$corner RC, follower alone\" noenhanced"
    lappend plots "\"$data\" index $index every ::1::1 using 1:2 with points pt 7 ps 2 lc rgb \"$colour\"\
        title \"$corner RC, with the stacked diode\" noenhanced"
    incr index
}
close $handle
lappend plots "[format %.3f $fall] with lines lw 2 dt 2 lc rgb \"black\" title \"fall bound\""

exec gnuplot << "set terminal pngcairo size 800,500 font \"sans,10\"
set output \"$png\"
set grid
set key right center
set xrange \[1:7\]
set yrange \[0:12\]
set xlabel \"ideality factor M of the follower stack\"
set ylabel \"RC of the storage node (ns)\"
plot [join $plots ", "]
"
file delete $data
puts "wrote $png"
