set out_dir build/layout
file mkdir $out_dir
snap internal
drc off

# units and paint

proc u {x} {expr {int(round($x * 200.0))}}

proc paint_box {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

set wire_width {li 0.17 m1 0.26 m2 0.3 m3 0.4 m4 0.4}
set layer_order {li m1 m2 m3 m4}

# straight or bent wire through a list of points (x y x y ...), square ends
proc wire {layer points {width {}}} {
    global wire_width
    if {$width eq {}} {set width [dict get $wire_width $layer]}
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq {}} break
        paint_box $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# via stack between two layers at one point; each cut gets square landings
proc via {x y from to} {
    global layer_order
    set cuts {li,m1 {mcon 0.17 0.33 0.29} m1,m2 {via1 0.26 0.36 0.36} m2,m3 {via2 0.28 0.38 0.5} \
        m3,m4 {via3 0.32 0.5 0.42}}
    set i [lsearch $layer_order $from]
    set j [lsearch $layer_order $to]
    if {$i > $j} {lassign [list $j $i] i j}
    for {set k $i} {$k < $j} {incr k} {
        set lower [lindex $layer_order $k]
        set upper [lindex $layer_order [expr {$k + 1}]]
        lassign [dict get $cuts $lower,$upper] cut size below above
        foreach {layer pad} [list $lower $below $upper $above] {
            set h [expr {$pad / 2.0}]
            paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        set h [expr {$size / 2.0}]
        paint_box $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# port label on metal; index sets the port order
proc port_label {name layer x y index} {
    set magic_layer [dict get {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4} $layer]
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $magic_layer
    port make $index
    port use [expr {$name in {vdd} ? "power" : ($name in {vss} ? "ground" : "signal")}]
}

# kit generators, one cell per parameter set

set gen_cache {}

proc selected_bbox {types} {
    foreach t $types {
        select clear
        select area $t
        if {[catch {select bbox} b] == 0 && [llength $b] == 4 && [lindex $b 2] - [lindex $b 0] > 1} {
            select clear
            return [lmap v $b {expr {$v / 200.0}}]
        }
    }
    select clear
    return {}
}

# the generated cell is loaded on its own and read back by layer
proc gen_cell {device params} {
    global gen_cache
    set key [list $device $params]
    if {[dict exists $gen_cache $key]} {return [dict get $gen_cache $key]}
    set parent [cellname list self]
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    load $cell
    select top cell
    box values -200000 -200000 200000 200000
    set info [dict create cell $cell]
    dict set info fixed [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
    foreach {name types} {diffc {ndiffc pdiffc mvndiffc mvpdiffc} polyc {polycont} resc {xpolycontact}
                          resbody {ppolyres xpolyres} mimc {mimcapcontact} m3 {metal3}} {
        dict set info $name [selected_bbox $types]
    }
    load $parent
    dict set gen_cache $key $info
    return $info
}

proc place_cell {name cell x y} {
    set inst [getcell $cell child 0 0 parent [u $x] [u $y]]
    select cell $inst
    identify $name
    select clear
}

# mos: w is per finger; contacts alternate top and bottom below l = 0.26 (kit rule)
proc mos {name device x y params} {
    set params [dict merge {guard 1 viagt 100 viagb 0 viagl 0 viagr 0} $params]
    set info [gen_cell $device $params]
    place_cell $name [dict get $info cell] $x $y
    set nf [dict get $params nf]
    set l [dict get $params l]
    lassign [dict get $info diffc] cx0 cy0 cx1 cy1
    set pitch [expr {($cx1 - $cx0 - 0.17) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + $cx0 + 0.085 + $k * $pitch}]
    }
    lassign [dict get $info polyc] px0 py0 px1 py1
    set top [expr {$y + $py1 - 0.085}]
    set bottom [expr {$y + $py0 + 0.085}]
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
        if {$nf > 1 && $l < 0.26} {
            lappend pads $xg [expr {$k % 2 ? $top : $bottom}]
        } else {
            if {[dict get [dict merge {topc 1} $params] topc]} {lappend pads $xg $top}
            if {[dict get [dict merge {botc 1} $params] botc]} {lappend pads $xg $bottom}
        }
    }
    lassign [dict get $info fixed] fx0 fy0 fx1 fy1
    return [dict create strips $strips sy0 [expr {$y + $cy0 - 0.06}] sy1 [expr {$y + $cy1 + 0.06}] \
        pads $pads ring [list [expr {$x + $fx0}] [expr {$y + $fy0}] [expr {$x + $fx1}] [expr {$y + $fy1}]]]
}

# poly resistor stripes; ends are m1 pads above and below the body
proc res {name device x y params} {
    set params [dict merge {guard 1 viagt 0 viagb 0 viagl 0 viagr 0} $params]
    set info [gen_cell $device $params]
    place_cell $name [dict get $info cell] $x $y
    set nx [dict get $params nx]
    lassign [dict get $info resc] rx0 ry0 rx1 ry1
    lassign [dict get $info resbody] bx0 by0 bx1 by1
    set w [dict get [dict merge [sky130::${device}_defaults] $params] w]
    set pitch [expr {$nx > 1 ? ($rx1 - $rx0 - $w) / ($nx - 1) : 0}]
    set ends {}
    for {set k 0} {$k < $nx} {incr k} {
        set xs [expr {$x + $rx0 + $w / 2.0 + $k * $pitch}]
        lappend ends [list $xs [expr {$y + ($by1 + $ry1) / 2.0}] $xs [expr {$y + ($by0 + $ry0) / 2.0}]]
    }
    lassign [dict get $info fixed] fx0 fy0 fx1 fy1
    return [dict create ends $ends ring [list [expr {$x + $fx0}] [expr {$y + $fy0}] [expr {$x + $fx1}] \
        [expr {$y + $fy1}]]]
}

# mim capacitor: top plate on m4 over the contact, bottom plate on m3
proc mim {name x y params} {
    set info [gen_cell sky130_fd_pr__cap_mim_m3_1 $params]
    place_cell $name [dict get $info cell] $x $y
    lassign [dict get $info mimc] tx0 ty0 tx1 ty1
    lassign [dict get $info m3] bx0 by0 bx1 by1
    return [dict create top [list [expr {$x + ($tx0 + $tx1) / 2.0}] [expr {$y + ($ty0 + $ty1) / 2.0}]] \
        bottom_box [list [expr {$x + $bx0}] [expr {$y + $by0}] [expr {$x + $bx1}] [expr {$y + $by1}]]]
}

# spine routing: every net runs on an m2 bus to its own m3 track on the left, vss on an m1 track

proc spine_setup {nets x0} {
    global spine
    set spine [dict create vss [list $x0 {}]]
    set x [expr {$x0 + 1.5}]
    foreach net $nets {
        dict set spine $net [list $x {}]
        set x [expr {$x + 1.0}]
    }
    return [expr {$x + 0.5}]
}

proc spine_x {net} {
    global spine
    lindex [dict get $spine $net] 0
}

proc spine_mark {net y} {
    global spine
    lassign [dict get $spine $net] x ys
    dict set spine $net [list $x [concat $ys $y]]
}

# m2 bus at y from x to the net's track; beside other rows (bus_lift set to the left edge of the block)
# it goes up to m4 there and crosses them on m4
set bus_lift {}

proc bus {net y x} {
    global bus_lift
    set xs [spine_x $net]
    set layer m2
    if {$bus_lift ne {}} {
        wire m2 [list $x $y $bus_lift $y]
        via $bus_lift $y m2 m4
        set x $bus_lift
        set layer m4
    }
    wire $layer [list $x $y $xs $y]
    if {$net eq "vss"} {via $xs $y $layer m1} else {via $xs $y $layer m3}
    spine_mark $net $y
}

# m1 drop from (x, y0) to a bus at y1
proc drop {x y0 y1} {
    wire m1 [list $x $y0 $x $y1]
    via $x $y1 m1 m2
}

proc spine_draw {} {
    global spine
    set ports {}
    dict for {net entry} $spine {
        lassign $entry x ys
        if {[llength $ys] == 0} continue
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        if {$net eq "vss"} {
            wire m1 [list $x $y0 $x $y1] 0.6
            dict set ports $net [list m1 $x $y1]
        } else {
            wire m3 [list $x $y0 $x $y1]
            dict set ports $net [list m3 $x $y1]
        }
    }
    return $ports
}

proc ring_box {device params} {
    dict get [gen_cell $device [dict merge {guard 1 viagt 100 viagb 0 viagl 0 viagr 0} $params]] fixed
}

# dummy: strips and gate tied to the ring
proc mos_dummy {dev} {
    set strips [dict get $dev strips]
    set xl [expr {[lindex $strips 0] - 0.115}]
    set xr [expr {[lindex $strips end] + 0.115}]
    set ytop [lindex [dict get $dev ring] 3]
    paint_box m1 $xl [dict get $dev sy1] $xr $ytop
    foreach {xg yg} [dict get $dev pads] {
        if {$yg < [dict get $dev sy0]} {paint_box m1 $xl [expr {$yg - 0.115}] $xr [dict get $dev sy0]}
    }
}

proc strip_to_ring {dev k} {
    set xs [lindex [dict get $dev strips] $k]
    paint_box m1 [expr {$xs - 0.115}] [dict get $dev sy1] [expr {$xs + 0.115}] [lindex [dict get $dev ring] 3]
}

# gate of a unit gathered into one m1 point below its pads
proc mos_gate {dev} {
    set pads [dict get $dev pads]
    set strips [dict get $dev strips]
    set ys [lmap {xg yg} $pads {set yg}]
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [tcl::mathfunc::max {*}$ys]
    if {$top == $bottom} {
        wire m1 [list [lindex $pads 0] $bottom [lindex $pads end-1] $bottom] 0.23
        return [list [lindex $pads 0] $bottom]
    }
    # alternating contacts: a strap beside the last strip, clear of its via landing
    set xstrap [expr {[lindex $strips end] + 0.42}]
    foreach {xg yg} $pads {wire m1 [list $xg $yg $xstrap $yg] 0.23}
    wire m1 [list $xstrap $bottom $xstrap $top] 0.16
    return [list $xstrap $bottom]
}

proc has_top_pad {dev} {
    foreach {xg yg} [dict get $dev pads] {if {$yg > [dict get $dev sy1]} {return 1}}
    return 0
}

proc unique {items} {
    set out {}
    foreach item $items {if {$item ni $out} {lappend out $item}}
    return $out
}

# one row of generator units, wired: strips to m2 buses inside the row, gates to m2 buses below it,
# ring to ring_net over its top bar. A unit is {name device params strip_nets gate_net ?diode?},
# with strip_nets "dummy" for a dummy. Rings overlap on their shared bars unless gap is given, and
# units are aligned at their ring tops.
proc device_row {x y ring_net units {gap 0}} {
    global row_right
    set gates {}
    set height 0
    foreach unit $units {
        lassign $unit name device params nets gate
        if {$nets ne "dummy"} {lappend gates $gate}
        lassign [ring_box $device $params] fx0 fy0 fx1 fy1
        set height [expr {max($height, $fy1 - $fy0)}]
    }
    set gates [unique $gates]
    set channel [expr {max(2.0, 1.5 + 0.8 * ([llength $gates] - 1))}]
    set ytop [expr {$y + $channel + $height}]

    # placement
    set placed {}
    set xc {}
    foreach unit $units {
        lassign $unit name device params
        set params [dict merge {guard 1 viagt 100 viagb 0 viagl 0 viagr 0} $params]
        lassign [ring_box $device $params] fx0 fy0 fx1 fy1
        if {$gap == 0 && abs($fy1 - $fy0 - $height) > 0.001} {error "unit $name breaks the ring height of its row"}
        set xc [expr {$xc eq {} ? $x - $fx0 : $xc + $gap - $fx0}]
        dict set placed $name [mos $name $device $xc [expr {$ytop - $fy1}] $params]
        set xc [expr {$xc + $fx1}]
    }
    set x1 $xc
    set row_right [expr {max($row_right, $x1)}]
    set ybottom [tcl::mathfunc::min {*}[lmap dev [dict values $placed] {lindex [dict get $dev ring] 1}]]

    # ring on its net; the generator leaves gaps in the m1 bar where rings meet
    wire m1 [list [spine_x $ring_net] $ytop $x1 $ytop] 0.23
    if {$ring_net ne "vss"} {via [spine_x $ring_net] $ytop m1 m3}
    spine_mark $ring_net $ytop

    # internal buses, inside the strip span common to the row
    set inner {}
    set lo -1e9
    set hi 1e9
    foreach unit $units {
        lassign $unit name device params nets gate diode
        if {$nets eq "dummy"} continue
        set dev [dict get $placed $name]
        set lo [expr {max($lo, [dict get $dev sy0])}]
        set hi [expr {min($hi, [dict get $dev sy1])}]
        foreach net $nets k [lsearch -all $nets *] {
            if {$net eq $ring_net && ![has_top_pad $dev]} continue
            if {$k == 0 && $diode eq "1"} continue
            lappend inner $net
        }
    }
    set inner [unique $inner]
    if {[llength $inner] && $lo + 0.35 + 0.6 * ([llength $inner] - 1) > $hi - 0.35} {
        error "row at $y: no room for buses $inner"
    }
    set bus_y {}
    set bus_x {}
    set gate_y {}
    set gate_x {}
    foreach net $inner k [lsearch -all $inner *] {dict set bus_y $net [expr {$lo + 0.35 + 0.6 * $k}]}
    foreach net $gates k [lsearch -all $gates *] {dict set gate_y $net [expr {$ybottom - 0.7 - 0.8 * $k}]}

    foreach unit $units {
        lassign $unit name device params nets gate diode
        set dev [dict get $placed $name]
        if {$nets eq "dummy"} {
            mos_dummy $dev
            continue
        }
        set strips [dict get $dev strips]
        foreach net $nets xs $strips k [lsearch -all $strips *] {
            if {$net eq $ring_net && ![has_top_pad $dev]} {
                strip_to_ring $dev $k
            } elseif {!($k == 0 && $diode eq "1")} {
                via $xs [dict get $bus_y $net] m1 m2
                dict set bus_x $net $xs
            }
        }
        if {$diode eq "1"} {
            # diode: drain strip joined to its own gate pad
            lassign [dict get $dev pads] xg yg
            set xs [lindex $strips 0]
            paint_box m1 [expr {$xs - 0.115}] [expr {$yg - 0.115}] [expr {$xg + 0.145}] [expr {$yg + 0.115}]
            paint_box m1 [expr {$xs - 0.115}] [expr {$yg - 0.115}] [expr {$xs + 0.115}] [dict get $dev sy0]
        }
        lassign [mos_gate $dev] xg yg
        drop $xg $yg [dict get $gate_y $gate]
        dict set gate_x $gate $xg
    }
    dict for {net yb} $bus_y {bus $net $yb [dict get $bus_x $net]}
    dict for {net yb} $gate_y {bus $net $yb [dict get $gate_x $net]}
    return $ytop
}

# poly resistor arrays side by side, aligned at the bottom; every stripe is {top_net bottom_net}
proc res_row {x y arrays} {
    set below {}
    set above {}
    foreach array $arrays {
        foreach stripe [lindex $array 4] {
            lappend above [lindex $stripe 0]
            lappend below [lindex $stripe 1]
        }
    }
    set below [unique $below]
    set above [unique $above]
    set ybottom [expr {$y + 1.2 + 0.8 * [llength $below]}]
    set xr $x
    set ytop 0
    set placed {}
    foreach array $arrays {
        lassign $array name device l nx nets
        set params [list guard 1 viagt 0 viagb 0 viagl 100 viagr 100 l $l nx $nx]
        lassign [dict get [gen_cell $device $params] fixed] fx0 fy0 fx1 fy1
        set dev [res $name $device [expr {$xr - $fx0}] [expr {$ybottom - $fy0}] $params]
        lappend placed $dev $nets
        set xr [expr {[lindex [dict get $dev ring] 2] + 1.0}]
        set ytop [expr {max($ytop, [lindex [dict get $dev ring] 3])}]
    }
    foreach net $below k [lsearch -all $below *] {dict set ybus_below $net [expr {$y + 0.7 + 0.8 * $k}]}
    foreach net $above k [lsearch -all $above *] {dict set ybus_above $net [expr {$ytop + 0.9 + 0.8 * $k}]}
    set y_tie [expr {$ybottom + 1.0}]
    foreach {dev nets} $placed {
        foreach end [dict get $dev ends] stripe $nets {
            lassign $end xt yt xb yb
            lassign $stripe top bottom
            drop $xt $yt [dict get $ybus_above $top]
            drop $xb $yb [dict get $ybus_below $bottom]
            dict set xbus_above $top $xt
            dict set xbus_below $bottom $xb
        }
        via [lindex [dict get $dev ring] 0] $y_tie m1 m2
    }
    dict for {net yb} $ybus_above {bus $net $yb [dict get $xbus_above $net]}
    dict for {net yb} $ybus_below {bus $net $yb [dict get $xbus_below $net]}
    bus vss $y_tie [lindex [dict get [lindex $placed end-1] ring] 0]
    return [expr {$ytop + 0.9 + 0.8 * [llength $above]}]
}

# mim capacitors side by side: bottom plates down to buses below, top plates up on m4 to buses above
proc cap_row {x y caps} {
    set below [unique [lmap cap $caps {lindex $cap 4}]]
    set ybottom [expr {$y + 1.5 + 0.8 * [llength $below]}]
    foreach net $below k [lsearch -all $below *] {dict set ybus_below $net [expr {$y + 0.7 + 0.8 * $k}]}
    set xc $x
    set ytop 0
    set tops {}
    foreach cap $caps {
        lassign $cap name w l top bottom
        lassign [dict get [gen_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] m3] bx0 by0 bx1 by1
        set dev [mim $name [expr {$xc - $bx0}] [expr {$ybottom - $by0}] [list w $w l $l]]
        lassign [dict get $dev bottom_box] px0 py0 px1 py1
        set xs [expr {$px0 + 1.0}]
        set yb [dict get $ybus_below $bottom]
        wire m3 [list $xs $py0 $xs $yb]
        via $xs $yb m3 m2
        dict set xbus_below $bottom $xs
        lappend tops $top [dict get $dev top]
        set ytop [expr {max($ytop, $py1)}]
        set xc [expr {$px1 + 2.0}]
    }
    dict for {net yb} $ybus_below {bus $net $yb [dict get $xbus_below $net]}
    set k 0
    foreach {net point} $tops {
        lassign $point xt yt
        set yb [expr {$ytop + 1.2 + 0.8 * $k}]
        wire m4 [list $xt $yt $xt $yb]
        via $xt $yb m4 m2
        bus $net $yb $xt
        incr k
    }
    return [expr {$ytop + 1.2 + 0.8 * $k}]
}

# detector: rectifier, main and replica peak detectors

set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set nvt sky130_fd_pr__nfet_03v3_nvt
set pfet sky130_fd_pr__pfet_01v8
set po sky130_fd_pr__res_high_po_0p35
set po_wide sky130_fd_pr__res_high_po_1p41

# units named by pattern letters: a and b alternate in the order given, d at both ends
proc matched {prefix device params dummy pattern nets_a gate_a nets_b gate_b {diode 0}} {
    set units [list [list ${prefix}_dl $device $dummy dummy {}]]
    set count {a 0 b 0}
    foreach side [split $pattern {}] {
        dict incr count $side
        set nets [expr {$side eq "a" ? $nets_a : $nets_b}]
        set gate [expr {$side eq "a" ? $gate_a : $gate_b}]
        lappend units [list ${prefix}$side[dict get $count $side] $device $params $nets $gate $diode]
    }
    lappend units [list ${prefix}_dr $device $dummy dummy {}]
    return $units
}

proc det_rows {x y} {
    global nfet lvt nvt pfet

    # rectifier bias loop: replica follower M15, stacked diode M16, amplifier M4
    set y [device_row $x $y vss [matched m16 $nvt {w 10 l 0.9 nf 2 topc 0} {w 10 l 0.9 nf 1 topc 0} aaa \
        {rzs rz rzs} rzs {} {}] 0.6]
    set y [device_row $x $y vss [matched m15 $lvt {w 10 l 0.15 nf 2} {w 10 l 0.15 nf 1} aaaaaa \
        {vdd rzs vdd} rect_idle {} {}]]
    set y [device_row $x $y vss [list [list m4 $lvt {w 10 l 0.5 nf 2 topc 0} {vss vgb vss} ctl]]]

    # rectifier drivers M12 (a) and M13 (b)
    set y [device_row $x $y vdd [matched m12 $pfet {w 10 l 0.15 nf 2} {w 10 l 0.15 nf 1} abba \
        {vdd rect vdd} go {vdd rect_idle vdd} goi]]

    # sinks on ib: M24 (a) against M25 (b), then the tails M2 and M3
    set unit {w 5 l 1 nf 2 topc 0}
    set tail {w 5 l 1 nf 1 topc 0}
    set units [lrange [matched m24 $nfet $unit {w 5 l 1 nf 1 topc 0} abba {vss rect vss} ib_rect \
        {vss rect_idle vss} ib_rect] 0 end-1]
    foreach k {1 2 3 4 5 6 7} {
        lappend units [list m2_$k $nfet $tail {tailp vss} ib_rect] [list m3_$k $nfet $tail {tailn vss} ib_rect]
    }
    lappend units [list m24_dr $nfet $tail dummy {}]
    set y [device_row $x $y vss $units]

    set y [device_row $x $y vdd [list [list m11 $pfet {w 5 l 0.15 nf 1 topc 0} {vgb vdd} vgb 1]]]

    # mirrors and the bias-loop amplifier
    set w2 {w 2 l 1 nf 1 topc 0}
    set w2l {w 2 l 2 nf 1 topc 0}
    set y [device_row $x $y vss [list [list m1 $nfet $w2 {ib_rect vss} ib_rect 1] [list m5 $nfet $w2 {pcm vss} ib_rect] \
        [list m22 $nfet $w2l {ctl vss} om] [list m23 $nfet $w2l {om vss} om 1]]]
    set w4 {w 4 l 1 nf 1 topc 0}
    set y [device_row $x $y vdd [list [list m6 $pfet $w4 {pcm vdd} pcm 1] [list m7 $pfet $w4 {vcm vdd} pcm] \
        [list m18 $pfet $w4 {vref vdd} pcm] [list m20 $pfet $w4 {ctl ot} rz] [list m21 $pfet $w4 {om ot} vref]]]

    # diode loads M26 (a) against M27 (b), each split in two, and the replica sink M17
    set units [matched m26 $nfet {w 4 l 0.5 nf 1 topc 0} {w 4 l 0.5 nf 1 topc 0} abba {rect vss} rect \
        {rect_idle vss} rect_idle 1]
    lappend units [list m17 $nfet {w 4 l 5 nf 1 topc 0} {rz vss} ib_rect]
    set y [device_row $x $y vss $units]

    set y [device_row $x $y vdd [list [list m19 $pfet {w 1 l 1 nf 1 topc 0} {ot vdd} pcm]]]
    set y [device_row $x $y vss [list [list m8 $nfet {w 1 l 1 nf 1 topc 0} {vcm cmb} vcm 1]]]

    # input pair M9 (a) and M10 (b)
    set y [device_row $x $y vss [matched m9 $nfet {w 5 l 0.15 nf 2} {w 5 l 0.15 nf 1} abba \
        {tailp dp tailp} gp {tailn dn tailn} gn]]

    # followers M3 and stacked diodes M4 of the main (a) and replica (b) detectors
    set y [device_row $x $y vss [matched m3 $lvt {w 10 l 0.15 nf 2} {w 10 l 0.15 nf 1} abababababab \
        {vdd stack_a vdd} rect {vdd stack_b vdd} rect_idle]]
    set y [device_row $x $y vss [matched m4 $nvt {w 10 l 0.9 nf 2 topc 0} {w 10 l 0.9 nf 1 topc 0} ababab \
        {stack_a hold_a stack_a} stack_a {stack_b hold_b stack_b} stack_b] 0.6]

    # sinks M2, split in two about the mirror inputs M1
    set sink {w 2 l 5 nf 1 topc 0}
    set units [list [list ms_dl $nfet $w2 dummy {}] [list m2a1 $nfet $sink {hold_a vss} ib_det] \
        [list m2b1 $nfet $sink {hold_b vss} ib_rep] [list m1a $nfet $w2 {ib_det vss} ib_det 1] \
        [list m1b $nfet $w2 {ib_rep vss} ib_rep 1] [list m2b2 $nfet $sink {hold_b vss} ib_rep] \
        [list m2a2 $nfet $sink {hold_a vss} ib_det] [list ms_dr $nfet $w2 dummy {}]]
    set y [device_row $x $y vss $units]
    return $y
}

proc det_passives {x y} {
    global po po_wide
    set dummy {vss vss}
    set y [res_row $x $y [list \
        [list r23 $po 50 4 [list $dummy {gp vcm} {gn vcm} $dummy]] \
        [list r912 $po 20 9 [list $dummy {go r9a} {r9b r9a} {r9b r9c} {r9d r9c} {r9d vgb} {goi vgb} {cmb vss} \
            $dummy]] \
        [list r16 $po 8.7 1 {{vref vss}}] \
        [list r17 $po 8 1 {{ctlz ctl}}] \
        [list r4 $po_wide 1.65 1 {{tailn tailp}}] \
        [list r56 $po_wide 15 4 [list $dummy {dp vdd} {dn vdd} $dummy]] \
        [list r1013 $po_wide 40 4 [list $dummy {rect vss} {rect_idle vss} $dummy]] \
        [list r1 $po 10 4 [list $dummy {hold_a vss} {hold_b vss} $dummy]] \
        [list r2 $po 3 2 {{hold_a filt_a} {hold_b filt_b}}] \
        [list r3 $po 4 2 {{filt_a det} {filt_b rep}}]]]
    set y [cap_row $x $y {{c1a 10 10 hold_a vss} {c1b 10 10 hold_b vss} {c2a 11 11 filt_a vss}
        {c2b 11 11 filt_b vss} {c3a 6 6 det vss} {c3b 6 6 rep vss} {c1 12 12 inp gp} {c2 12 12 inn gn}}]
    set y [cap_row $x $y {{c3 14 14 dp go} {c4 14 14 vdd goi} {c5 50 50 ctlz vss}}]
    return $y
}

proc draw_det {} {
    cellname create ook_det
    load ook_det
    set order {vdd vss inp inn rect rect_idle det rep ib_rect ib_det ib_rep}
    set inner {tailp tailn pcm vcm cmb gp gn dp dn go goi vgb ctl ctlz rzs rz vref ot om stack_a stack_b hold_a
        hold_b filt_a filt_b r9a r9b r9c r9d}
    set x [spine_setup [concat [lrange $order 2 end] vdd $inner] 0.5]
    global row_right bus_lift
    set row_right $x
    det_rows $x 0.0
    set bus_lift [expr {$row_right + 2.0}]
    det_passives [expr {$bus_lift + 1.5}] 0.0
    set bus_lift {}
    set ports [spine_draw]
    set index 1
    foreach net $order {
        lassign [dict get $ports $net] layer px py
        port_label $net $layer $px $py $index
        incr index
    }
    return [dict filter $ports script {net v} {expr {$net in $order}}]
}

set det_ports [draw_det]
select top cell
set here [pwd]
cd $out_dir
gds write ook_det.gds
cd $here
puts "ook_det ports: $det_ports"
quit -noprompt
