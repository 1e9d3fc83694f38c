# writes the layout plot
set long_side 800
set layers {
    nwell {200 200 120} {nwell}
    diff {40 170 60} {ndiff pdiff mvndiff mvpdiff psubdiff nsubdiff mvpsubdiff mvnsubdiff ndiffc pdiffc mvndiffc
        mvpdiffc psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont nmos pmos nnmos mvnnmos nmoslvt pmoslvt
        pmoshvt mvnmos mvpmos}
    poly {210 40 40} {poly polycont nmos pmos nnmos mvnnmos nmoslvt pmoslvt pmoshvt mvnmos mvpmos ppolyres xpolyres
        xpolycontact}
    li {150 90 190} {locali ndiffc pdiffc mvndiffc mvpdiffc psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont
        polycont xpolycontact viali}
    m1 {60 110 220} {metal1 viali via1}
    m2 {220 60 200} {metal2 via1 via2}
    m3 {40 190 190} {metal3 via2 via3 mimcap}
    m4 {240 150 30} {metal4 via3 mimcapcontact}
}

proc read_rects {cell type_bits} {
    set flat build/plot/${cell}_flat
    file mkdir build/plot
    gds read build/layout/$cell.gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "build/layout/$cell.gds holds no cell $cell"
    }
    load $cell
    select top cell
    flatten -nolabels ${cell}_flat
    load ${cell}_flat
    save $flat
    set channel [open $flat.mag]
    set text [read $channel]
    close $channel
    file delete $flat.mag

    set rects {}
    set bits 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> type]} {
            set bits [expr {[dict exists $type_bits $type] ? [dict get $type_bits $type] : 0}]
        } elseif {$bits && [lindex $line 0] eq "rect"} {
            lappend rects $bits {*}[lrange $line 1 4]
        }
    }
    if {$rects eq {}} {error "$cell has nothing to plot"}
    return $rects
}

proc raster {rects long_side} {
    lassign [lrange $rects 1 4] x0 y0 x1 y1
    foreach {bits left bottom right top} $rects {
        set x0 [expr {min($x0, $left)}]
        set y0 [expr {min($y0, $bottom)}]
        set x1 [expr {max($x1, $right)}]
        set y1 [expr {max($y1, $top)}]
    }
    set scale [expr {double(max($x1 - $x0, $y1 - $y0)) / $long_side}]
    set width [expr {max(1, int(round(($x1 - $x0) / $scale)))}]
    set height [expr {max(1, int(round(($y1 - $y0) / $scale)))}]

    set pixels [lrepeat [expr {$width * $height}] 0]
    foreach {bits left bottom right top} $rects {
        set column0 [expr {min($width - 1, int(round(($left - $x0) / $scale)))}]
        set column1 [expr {min($width, max($column0 + 1, int(round(($right - $x0) / $scale))))}]
        set row0 [expr {min($height - 1, int(round(($y1 - $top) / $scale)))}]
        set row1 [expr {min($height, max($row0 + 1, int(round(($y1 - $bottom) / $scale))))}]
        for {set row $row0} {$row < $row1} {incr row} {
            set index [expr {$row * $width + $column0}]
            for {set column $column0} {$column < $column1} {incr column; incr index} {
                lset pixels $index [expr {[lindex $pixels $index] | $bits}]
            }
        }
    }
    return [list $width $height $pixels]
}

proc palette {colours alpha} {
    set entries ""
    for {set mask 0} {$mask < 256} {incr mask} {
        lassign {255.0 255.0 255.0} red green blue
        set bit 1
        foreach rgb $colours {
            if {$mask & $bit} {
                lassign $rgb r g b
                set red [expr {$red * (1 - $alpha) + $r * $alpha}]
                set green [expr {$green * (1 - $alpha) + $g * $alpha}]
                set blue [expr {$blue * (1 - $alpha) + $b * $alpha}]
            }
            set bit [expr {$bit << 1}]
        }
        append entries [binary format c3 [lmap value [list $red $green $blue] {expr {int($value)}}]]
    }
    return $entries
}

proc chunk {type body} {
    return [binary format I [string length $body]]$type$body[binary format I [zlib crc32 $type$body]]
}

proc write_png {file width height pixels palette} {
    set scanlines ""
    for {set row 0} {$row < $height} {incr row} {
        set first [expr {$row * $width}]
        append scanlines \x00 [binary format c* [lrange $pixels $first [expr {$first + $width - 1}]]]
    }
    set png \x89PNG\r\n\x1a\n
    append png [chunk IHDR [binary format IIccccc $width $height 8 3 0 0 0]] [chunk PLTE $palette] \
        [chunk IDAT [zlib compress $scanlines 9]] [chunk IEND ""]
    file mkdir [file dirname $file]
    set channel [open $file wb]
    puts -nonewline $channel $png
    close $channel
}

if {[catch {
    set cell [expr {[info exists env(CELL)] ? $env(CELL) : "ook_core"}]
    if {![file exists build/layout/$cell.gds]} {error "no build/layout/$cell.gds"}

    set type_bits {}
    set colours {}
    set bit 1
    foreach {name rgb types} $layers {
        foreach type $types {
            set old [expr {[dict exists $type_bits $type] ? [dict get $type_bits $type] : 0}]
            dict set type_bits $type [expr {$old | $bit}]
        }
        lappend colours $rgb
        set bit [expr {$bit << 1}]
    }

    lassign [raster [read_rects $cell $type_bits] $long_side] width height pixels
    write_png doc/$cell.png $width $height $pixels [palette $colours 0.5]
    puts "doc/$cell.png: $width x $height"
} message]} {
    puts stderr "plot: $message"
    exit 1
}
quit -noprompt
