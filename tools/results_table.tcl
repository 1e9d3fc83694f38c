# rst results table of a sign-off run, from the spec/table.md and spec/values.csv that signoff leaves in its
# run folder, for doc/datasheet.rst
#
# usage: tclsh tools/results_table.tcl RUN_DIR RUN_NAME COMMIT [CONFIG] > doc/results_table.rst

source [file join [file dirname [info script]] run_files.tcl]

# table.md rows as about text to limit and status
proc read_table {path} {
    set lines [split [string trim [read_text $path]] \n]
    set header [lindex $lines 0]
    if {$header ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        fail "$path does not start with the table header"
    }
    set table [dict create]
    foreach line [lrange $lines 2 end] {
        set cells [lrange [split $line |] 1 end-1]
        if {[llength $cells] != 8} {
            fail "$path has a row of [llength $cells] cells: $line"
        }
        set cells [lmap cell $cells {string trim $cell}]
        if {[dict exists $table [lindex $cells 0]]} {
            fail "$path has two rows '[lindex $cells 0]'"
        }
        dict set table [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 7]]
    }
    return $table
}

# one csv line, with quoted fields
proc csv_fields {line} {
    set fields {}
    while {1} {
        if {![regexp {^"([^"]*)"(,|$)(.*)$} $line -> field comma rest]
                && ![regexp {^([^,"]*)(,|$)(.*)$} $line -> field comma rest]} {
            fail "garbled csv line: $line"
        }
        lappend fields $field
        if {$comma eq {}} {
            return $fields
        }
        set line $rest
    }
}

# values.csv as row name to a list of where and value pairs
proc read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with its header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            fail "$path has a line of [llength $fields] fields: $line"
        }
        lassign $fields row where value
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path gives $row at $where the value '$value'"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# the figures of one corner, as one value or a range; a statistic (mean and 3 sigma) or a sample count is named
proc corner_figure {pairs corner} {
    set found {}
    set note {}
    set samples 0
    foreach pair $pairs {
        lassign $pair where value
        if {$where eq $corner || [string match "$corner *" $where] || [string match "$corner,*" $where]} {
            lappend found $value
            if {[regexp {^[^,]+, (.+)$} $where -> statistic]} {
                set note $statistic
            } elseif {[regexp { sample [0-9]+$} $where]} {
                incr samples
            }
        }
    }
    if {$found eq {}} {
        return {}
    }
    set found [lsort -real $found]
    set low [format %.4g [lindex $found 0]]
    set high [format %.4g [lindex $found end]]
    set figure [expr {$low eq $high ? $low : "$low to $high"}]
    if {$note ne {}} {
        append figure " ($note)"
    } elseif {$samples > 0} {
        append figure " ($samples samples)"
    }
    return $figure
}

# the netlist that a bench simulated, from the cell files that signoff left in its runs
proc bench_netlist {run_dir bench} {
    if {$bench eq "model"} {
        return "model"
    }
    set files [glob -nocomplain [file join $run_dir spec $bench * cells.spice]]
    if {$files eq {}} {
        return {}
    }
    set extracted {}
    set cells {}
    foreach path $files {
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\* (\S+), extracted by \S} $line -> cell] && $cell ni $extracted} {
                lappend extracted $cell
            }
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell] && ![string match sky130_* $cell] \
                    && $cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    if {$extracted ne {}} {
        return "extracted [join $extracted {, }]"
    }
    if {$cells eq {}} {
        return "schematic"
    }

    # a block bench names the cells that it holds, so that a figure of one cell is not read as the chain's
    return "schematic of [join $cells {, }]"
}

lassign $argv run_dir run_name commit config
if {[llength $argv] < 3 || [llength $argv] > 4 || $run_name eq {} || $commit eq {}} {
    puts stderr "usage: tclsh tools/results_table.tcl RUN_DIR RUN_NAME COMMIT \[CONFIG\]"
    exit 2
}
if {$config eq {}} {
    set config signoff/ook.toml
}
if {![file isdirectory $run_dir]} {
    fail "no run folder $run_dir"
}
lassign [read_config $config] rows corners
set table [read_table [file join $run_dir spec table.md]]
set values [read_values [file join $run_dir spec values.csv]]

# every figure and table row must belong to a row of the configuration
set names [lmap row $rows {dict get $row name}]
foreach name [dict keys $values] {
    if {$name ni $names} {
        fail "values.csv has a row $name that $config does not hold"
    }
}
set abouts [lmap row $rows {dict get $row about}]
if {[llength [lsort -unique $abouts]] != [llength $abouts]} {
    fail "$config has two rows with the same about, which table.md cannot tell apart"
}
foreach about [dict keys $table] {
    if {$about ni $abouts} {
        fail "table.md has a row '$about' that $config does not hold"
    }
}

puts ".. generated by tools/results_table.tcl from $run_dir; rerun it rather than edit this file"
puts ""
puts ".. list-table:: Results of $run_name, commit $commit"
puts "   :header-rows: 1"
puts ""
set header [concat Row Limit $corners Status Netlist]
puts "   * - [lindex $header 0]"
foreach cell [lrange $header 1 end] {
    puts "     - $cell"
}
foreach row $rows {
    set about [dict get $row about]
    if {![dict exists $table $about]} {
        continue
    }
    lassign [dict get $table $about] limit status
    if {[dict exists $row unit] && $limit ne {}} {
        append limit " [dict get $row unit]"
    }
    set pairs [expr {[dict exists $values [dict get $row name]] ? [dict get $values [dict get $row name]] : {}}]
    set bench [lindex [split [dict get $row figure] .] 0]
    set cells [list "[dict get $row name]: $about" $limit]
    foreach corner $corners {
        lappend cells [corner_figure $pairs $corner]
    }
    lappend cells $status [expr {$pairs eq {} ? {} : [bench_netlist $run_dir $bench]}]
    puts "   * - [lindex $cells 0]"
    foreach cell [lrange $cells 1 end] {
        puts [string trimright "     - $cell"]
    }
}
