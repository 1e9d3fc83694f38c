package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set work [file join $root build plot_test]

proc magic_in {dir script cell} {
    set here [pwd]
    cd $dir
    try {
        return [exec env CELL=$cell magic -dnull -noconsole -rcfile $::rcfile $script < /dev/null 2>@1]
    } finally {
        cd $here
    }
}

# png chunks as a dict of type to body, IDAT bodies joined
proc png_chunks {file} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set chunks [dict create signature [string range $data 0 7]]
    set offset 8
    while {$offset < [string length $data]} {
        binary scan $data @${offset}Ia4 length type
        dict append chunks $type [string range $data [expr {$offset + 8}] [expr {$offset + 7 + $length}]]
        incr offset [expr {12 + $length}]
    }
    return $chunks
}

proc png_colours {chunks} {
    binary scan [dict get $chunks IHDR] IIcucu width height depth colour_type
    if {$depth != 8 || $colour_type != 3} {error "not an 8-bit indexed png"}
    set scanlines [zlib decompress [dict get $chunks IDAT]]
    set colours {}
    for {set row 0} {$row < $height} {incr row} {
        set first [expr {$row * ($width + 1)}]
        binary scan $scanlines @${first}cucu$width filter indices
        if {$filter != 0} {error "row $row has filter $filter"}
        foreach index [lsort -unique -integer $indices] {
            dict set colours [string range [dict get $chunks PLTE] [expr {3 * $index}] [expr {3 * $index + 2}]] 1
        }
    }
    return [dict size $colours]
}

# a 10 um by 25 um case cell: metal1 with a poly stripe
file delete -force $work
file mkdir [file join $work build layout]
set channel [open [file join $work case.tcl] w]
puts $channel {
    snap internal
    cellname create plot_case
    load plot_case
    box values 0 0 2000 5000
    paint metal1
    box values 400 400 800 4600
    paint poly
    gds write build/layout/plot_case.gds
    quit -noprompt
}
close $channel
magic_in $work case.tcl plot_case
set png [file join $work doc plot_case.png]
set script [file join $root layout plot.tcl]

test plot-written {the plot of a cell is written as a png} -body {
    magic_in $work $script plot_case
    dict get [png_chunks $png] signature
} -result "\x89PNG\r\n\x1a\n"
test plot-size {the long side is 800 pixels and the short one keeps the cell's aspect} {
    binary scan [dict get [png_chunks $png] IHDR] II width height
    list $width $height
} {320 800}
test plot-content {the plot holds more than one colour} {
    expr {[png_colours [png_chunks $png]] > 1}
} 1
test plot-missing {a missing gds fails the plot} -body {
    magic_in $work $script missing
} -returnCodes error -match glob -result "*plot: no build/layout/missing.gds*"

file delete -force $work
cleanupTests
