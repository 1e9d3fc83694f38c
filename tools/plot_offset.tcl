# histogram of the offset row's per-sample figures in a sign-off run folder; samples without a figure are
# counted on the plot, and so is a run of fewer samples than the row has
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

# one sample as {kind figure}: kind is settled, voided (the post script printed the figure, then stopped on a
# later error, so signoff takes no figure from the run) or none
proc sample_figure {folder} {
    set path [file join $folder post.log]
    if {![file exists $path]} {
        return {none {}}
    }
    set text [read_text $path]
    set figure {}
    foreach line [split $text \n] {
        if {![regexp {^offset_ratio\s*=\s*(.*)$} $line -> value]} {
            continue
        }
        set value [string trim $value]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path has an offset_ratio that is not a number: $value"
        }
        if {$figure ne {}} {
            fail "$path prints offset_ratio twice"
        }
        set figure $value
    }
    if {$figure eq {}} {
        return {none {}}
    }
    if {[regexp {\n\s+while executing\n} $text]} {
        return [list voided $figure]
    }
    return [list settled $figure]
}

proc write_bins {path figures} {
    set bins [dict create]
    foreach figure $figures {
        dict incr bins [expr {int(floor($figure / $::bin_width))}]
    }
    set handle [open $path w]
    foreach index [lsort -integer [dict keys $bins]] {
        puts $handle "[expr {($index + 0.5) * $::bin_width}] [dict get $bins $index]"
    }
    close $handle
    return $bins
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
set expected [dict get $row samples]

# per-sample figures
set offset_dir [file join $run_dir spec offset]
if {![file isdirectory $offset_dir]} {
    fail "no offset runs in $offset_dir"
}
set folders [lsort -dictionary [glob -nocomplain -type d [file join $offset_dir *_sample_*]]]
if {$folders eq {}} {
    fail "no sample folders in $offset_dir"
}
set samples [llength $folders]
set kinds [dict create settled {} voided {} none {}]
foreach folder $folders {
    lassign [sample_figure $folder] kind figure
    dict lappend kinds $kind $figure
}
set settled [dict get $kinds settled]
set voided [dict get $kinds voided]
set none [llength [dict get $kinds none]]

puts "samples = $samples"
puts "row_samples = $expected"
puts "settled = [llength $settled]"
puts "voided = [llength $voided]"
puts "no_figure = $none"
set summary [expr {$samples == $expected ? "$samples samples" : "$samples samples run (the row has $expected)"}]
append summary ": [llength $settled] settled, [llength $voided] printed a figure and then failed, $none gave none"
if {[llength $settled] > 0} {
    set mean [expr {[tcl::mathop::+ {*}$settled] / double([llength $settled])}]
    set square 0.0
    foreach figure $settled {
        set square [expr {$square + ($figure - $mean) ** 2}]
    }
    set sigma [expr {[llength $settled] > 1 ? sqrt($square / ([llength $settled] - 1)) : 0.0}]
    puts [format "mean = %.5f" $mean]
    puts [format "sigma = %.5f" $sigma]
    append summary [format "\\nsettled samples: mean %.4f, sigma %.4f" $mean $sigma]
}

# bins on a grid through zero, one data file for each kind
file mkdir [file dirname $png]
set base [file rootname $png]
set settled_bins [write_bins $base.settled.dat $settled]
set voided_bins [write_bins $base.voided.dat $voided]
foreach index [lsort -integer [dict keys $settled_bins]] {
    puts [format "bin %.3f %d" [expr {$index * $bin_width}] [dict get $settled_bins $index]]
}
foreach index [lsort -integer [dict keys $voided_bins]] {
    puts [format "voided_bin %.3f %d" [expr {$index * $bin_width}] [dict get $voided_bins $index]]
}

set limit_low [dict get $row min]
set limit_high [dict get $row max]
set span [expr {max(abs($limit_low), abs($limit_high)) * 1.5}]
set tallest 1
foreach figure [concat $settled $voided] {
    set span [expr {max($span, abs($figure) + 2 * $bin_width)}]
}
foreach count [concat [dict values $settled_bins] [dict values $voided_bins]] {
    set tallest [expr {max($tallest, $count)}]
}
set plots {}
if {[llength $settled] > 0} {
    lappend plots "\"$base.settled.dat\" using 1:2 with boxes fill solid 0.5 lc rgb \"#3060b0\" title \"settled\""
}
if {[llength $voided] > 0} {
    lappend plots "\"$base.voided.dat\" using 1:2 with boxes fill pattern 4 lc rgb \"#b03030\" title \"printed, then failed\""
}
if {$plots eq {}} {
    lappend plots "1/0 title \"no sample printed a figure\""
}
exec gnuplot << "set terminal pngcairo size 640,420 font \"sans,10\"
set output \"$png\"
set grid
set key left top
set boxwidth $bin_width
set xrange \[[expr {-$span}]:$span\]
set yrange \[0:[expr {$tallest + 1}]\]
set ytics 1
set xlabel \"residual offset over the -48 dBm step\"
set ylabel \"samples per bin of $bin_width\"
set title \"$run_name, commit $commit\\n$summary\" noenhanced
set arrow from $limit_low, graph 0 to $limit_low, graph 1 nohead dashtype 2
set arrow from $limit_high, graph 0 to $limit_high, graph 1 nohead dashtype 2
set label \"limit\" at $limit_high, graph 0.9 offset 0.5, 0
plot [join $plots {, }]
"
file delete $base.settled.dat $base.voided.dat
puts "wrote $png"
