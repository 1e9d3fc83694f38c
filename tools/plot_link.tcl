# plots a chain waveform written by the prbs benches: detector levels above, sliced data below
#
# usage: tclsh tools/plot_link.tcl WAVEFORM PNG

lassign $argv waveform png
if {$png eq {} || ![file exists $waveform]} {
    puts stderr "usage: tclsh tools/plot_link.tcl WAVEFORM PNG (waveform must exist)"
    exit 2
}
file mkdir [file dirname $png]

# columns by name from the header that wrdata writes
set handle [open $waveform r]
set names [regexp -all -inline {\S+} [gets $handle]]
close $handle
foreach name {time v(data) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid)} {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        puts stderr "$waveform has no column $name"
        exit 1
    }
    dict set column $name [expr {$index + 1}]
}

set script [string map [list @png@ $png @file@ $waveform \
    @t@ [dict get $column time] @data@ [dict get $column v(data)] @det@ [dict get $column v(xrx.xafe.det)] \
    @zb@ [dict get $column v(xrx.xafe.zb)] @held@ [dict get $column v(xrx.xafe.held)] \
    @mid@ [dict get $column v(xrx.xafe.mid)]] {
set terminal pngcairo size 900,600 font "sans,10"
set output "@png@"
set multiplot layout 2,1
set lmargin 10
set grid
set key outside right
set ylabel "V"
set xrange [0:1.75]
plot "@file@" skip 1 using ($@t@*1e6):@det@ with lines title "det", \
     "" skip 1 using ($@t@*1e6):@held@ with lines title "held", \
     "" skip 1 using ($@t@*1e6):@mid@ with lines title "mid", \
     "" skip 1 using ($@t@*1e6):@zb@ with lines title "zb"
set xlabel "time (us)"
set yrange [-0.1:2.1]
plot "@file@" skip 1 using ($@t@*1e6):@data@ with lines title "data"
unset multiplot
}]
exec gnuplot << $script
puts "wrote $png"
