# histogram of the offset row's per-sample figures in a sign-off run folder; samples without a figure are
# counted on the plot
#
# usage: tclsh tools/plot_offset.tcl RUN_DIR RUN_NAME COMMIT PNG [CONFIG]

source [file join [file dirname [info script]] run_files.tcl]

set bin_width 0.05

# the offset row and its sample count from the configuration
proc offset_row {config} {
    lassign [read_config $config] rows
    foreach row $rows {
        if {[dict get $row name] eq "offset"} {
            foreach key {min max samples} {
                if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
                    fail "the offset row of $config has no number for $key"
                }
            }
            return $row
        }
    }
    fail "$config has no offset row"
}

# offset_ratio of one sample folder, or {} where the sample printed none
proc sample_figure {folder} {
    set figure {}
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {![file exists $path]} {
            continue
        }
        foreach line [split [read_text $path] \n] {
            if {![regexp {^offset_ratio\s*=\s*(.*)$} $line -> value]} {
                continue
            }
            set value [string trim $value]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                fail "$path has an offset_ratio that is not a number: $value"
            }
            if {$figure ne {}} {
                fail "$folder prints offset_ratio twice"
            }
            set figure $value
        }
    }
    return $figure
}

lassign $argv run_dir run_name commit png config
if {[llength $argv] < 4 || [llength $argv] > 5 || $run_name eq {} || $commit eq {} || $png eq {}} {
    puts stderr "usage: tclsh tools/plot_offset.tcl RUN_DIR RUN_NAME COMMIT PNG \[CONFIG\]"
    exit 2
}
if {$config eq {}} {
    set config signoff/ook.toml
}
set row [offset_row $config]
set limit_low [dict get $row min]
set limit_high [dict get $row max]
set expected [dict get $row samples]

# per-sample figures; a sample folder that is missing counts as one without a figure
set offset_dir [file join $run_dir spec offset]
if {![file isdirectory $offset_dir]} {
    fail "no offset runs in $offset_dir"
}
set folders [lsort -dictionary [glob -nocomplain -type d [file join $offset_dir *_sample_*]]]
if {$folders eq {}} {
    fail "no sample folders in $offset_dir"
}
set samples [expr {max($expected, [llength $folders])}]
set figures {}
foreach folder $folders {
    set figure [sample_figure $folder]
    if {$figure ne {}} {
        lappend figures $figure
    }
}
set missing [expr {$samples - [llength $figures]}]

# bins on a grid through zero
set bins [dict create]
foreach figure $figures {
    set index [expr {int(floor($figure / $bin_width))}]
    dict incr bins $index
}
set summary "$samples samples, [llength $figures] with a figure, $missing without"
if {[llength $figures] > 0} {
    set mean [expr {[tcl::mathop::+ {*}$figures] / double([llength $figures])}]
    set square 0.0
    foreach figure $figures {
        set square [expr {$square + ($figure - $mean) ** 2}]
    }
    set sigma [expr {[llength $figures] > 1 ? sqrt($square / ([llength $figures] - 1)) : 0.0}]
    append summary [format ", mean %.4f, sigma %.4f" $mean $sigma]
    puts [format "mean = %.5f" $mean]
    puts [format "sigma = %.5f" $sigma]
}
puts "samples = $samples"
puts "figures = [llength $figures]"
puts "no_figure = $missing"
foreach index [lsort -integer [dict keys $bins]] {
    puts [format "bin %.3f %d" [expr {$index * $bin_width}] [dict get $bins $index]]
}

file mkdir [file dirname $png]
set data [file rootname $png].dat
set handle [open $data w]
foreach index [lsort -integer [dict keys $bins]] {
    puts $handle "[expr {($index + 0.5) * $bin_width}] [dict get $bins $index]"
}
close $handle
set span [expr {max(abs($limit_low), abs($limit_high)) * 1.5}]
foreach figure $figures {
    set span [expr {max($span, abs($figure) + $bin_width)}]
}
set tallest 1
foreach count [dict values $bins] {
    set tallest [expr {max($tallest, $count)}]
}
set plot [expr {[dict size $bins] > 0 ? "\"$data\" using 1:2 with boxes notitle" : "1/0 notitle"}]
exec gnuplot << "set terminal pngcairo size 640,420 font \"sans,10\"
set output \"$png\"
set grid
set key off
set style fill solid 0.5
set boxwidth $bin_width
set xrange \[[expr {-$span}]:$span\]
set yrange \[0:[expr {$tallest + 1}]\]
set ytics 1
set xlabel \"residual offset over the -48 dBm step\"
set ylabel \"samples per bin of $bin_width\"
set title \"$run_name, commit $commit\\n$summary\" noenhanced
set arrow from $limit_low, graph 0 to $limit_low, graph 1 nohead dashtype 2
set arrow from $limit_high, graph 0 to $limit_high, graph 1 nohead dashtype 2
set label \"limit\" at $limit_high, graph 0.95 offset 0.5, 0
plot $plot
"
file delete $data
puts "wrote $png"
