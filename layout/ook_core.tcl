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
        # a dash leaves the slot empty, to keep two tracks apart
        if {$net ne "-"} {dict set spine $net [list $x {}]}
        set x [expr {$x + 1.0}]
    }
    return [expr {$x + 0.5}]
}

proc spine_x {net} {
    global spine
    lindex [dict get $spine $net] 0
}

# a bus at y on a net's track
proc spine_mark {net y} {
    global spine
    lassign [dict get $spine $net] x ys
    dict set spine $net [list $x [concat $ys $y]]
}

# m2 bus at y from the points xs to the net's track; beside other rows (bus_lift set to the left edge of the
# block) it goes up to m4 there and crosses them on m4
set bus_lift {}

proc bus {net y xs} {
    global bus_lift
    set x [tcl::mathfunc::max {*}$xs]
    set xt [spine_x $net]
    set layer m2
    if {$bus_lift ne {}} {
        wire m2 [list $x $y $bus_lift $y]
        via $bus_lift $y m2 m4
        set x $bus_lift
        set layer m4
    }
    wire $layer [list $x $y $xt $y]
    if {$net eq "vss"} {via $xt $y $layer m1} else {via $xt $y $layer m3}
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

# the spine's tracks drawn, and the ports in order labelled at their tops
proc label_ports {order} {
    set ports [spine_draw]
    set index 1
    foreach net $order {
        lassign [dict get $ports $net] layer px py
        port_label $net $layer $px $py $index
        incr index
    }
    return [dict filter $ports script {net v} {expr {$net in $order}}]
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

# gate of a unit gathered into one m1 point below its pads, the strap beside the last strip
proc mos_gate {dev} {
    lassign [gate_strap $dev 1] x bottom top
    if {$top == $bottom} {
        return [list [lindex [dict get $dev pads] 0] $bottom]
    }
    return [list $x $bottom]
}

proc has_top_pad {dev} {
    foreach {xg yg} [dict get $dev pads] {if {$yg > [dict get $dev sy1]} {return 1}}
    return 0
}

# nets of the nf + 1 strips of a unit, alternating from the pair given
proc strip_nets {pair nf} {
    lmap k [lsearch -all [lrepeat [expr {$nf + 1}] x] x] {lindex $pair [expr {$k % 2}]}
}

proc unique {items} {
    set out {}
    foreach item $items {if {$item ni $out} {lappend out $item}}
    return $out
}

# one row of generator units, wired: strips to m2 buses inside the row, gates to m2 buses below it,
# ring to ring_net over its top bar. A unit is {name device params strip_nets gate_net ?diode?},
# with strip_nets "dummy" for a dummy. Rings overlap on their shared bars unless gap is given, and
# units are aligned at their ring tops. A unit too narrow for buses inside the row has "down" in
# place of diode and its gate contact on top: its strips, and its gate beside its right ring bar,
# run down on m1 to buses below the row. With spread, the buses inside the row are spaced over the height
# of the strips and the gate buses stand 1.6 um apart, to keep neighbouring signal nets apart.
proc device_row {x y ring_net units {gap 0} {spread 0}} {
    global row_right
    set gates {}
    set height 0
    foreach unit $units {
        lassign $unit name device params nets gate diode
        if {$nets ne "dummy"} {lappend gates $gate}
        if {$diode eq "down"} {lappend gates {*}$nets}
        lassign [ring_box $device $params] fx0 fy0 fx1 fy1
        set height [expr {max($height, $fy1 - $fy0)}]
    }
    set gates [unique $gates]
    set gate_pitch [expr {$spread ? 1.6 : 0.8}]
    set channel [expr {max(2.0, 1.5 + $gate_pitch * ([llength $gates] - 1))}]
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
        if {$nets eq "dummy" || $diode eq "down"} continue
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
    set pitch 0.6
    if {$spread && [llength $inner] > 1} {set pitch [expr {max(0.6, ($hi - $lo - 0.7) / ([llength $inner] - 1))}]}
    foreach net $inner k [lsearch -all $inner *] {dict set bus_y $net [expr {$lo + 0.35 + $pitch * $k}]}
    foreach net $gates k [lsearch -all $gates *] {dict set gate_y $net [expr {$ybottom - 0.7 - $gate_pitch * $k}]}

    foreach unit $units {
        lassign $unit name device params nets gate diode
        set dev [dict get $placed $name]
        if {$nets eq "dummy"} {
            mos_dummy $dev
            continue
        }
        set strips [dict get $dev strips]
        if {$diode eq "down"} {
            # lines 0.23 um wide: at L = 0.15 um a 0.26 um line comes 0.13 um from the next strip's via landing
            foreach net $nets xs $strips {
                set yb [dict get $gate_y $net]
                wire m1 [list $xs [dict get $dev sy0] $xs $yb] 0.23
                via $xs $yb m1 m2
                dict lappend gate_x $net $xs
            }
            lassign [dict get $dev pads] xg yg
            set xr [lindex [dict get $dev ring] 2]
            set yb [dict get $gate_y $gate]
            wire m1 [list $xg $yg $xr $yg $xr $yb] 0.23
            via $xr $yb m1 m2
            dict lappend gate_x $gate $xr
            continue
        }
        foreach net $nets xs $strips k [lsearch -all $strips *] {
            if {$net eq $ring_net && ![has_top_pad $dev]} {
                strip_to_ring $dev $k
            } elseif {!($k == 0 && $diode eq "1")} {
                via $xs [dict get $bus_y $net] m1 m2
                dict lappend bus_x $net $xs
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
        dict lappend gate_x $gate $xg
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

# detector: the rectifier's signal path and both detectors in a cluster about one axis, main half left and
# replica half right; the bias loop stands in rows on the spine at the left

# generator options for the cluster: ring metal on the side bars only, so lines cross top and bottom bars on m1
proc cell_params {params {left 100} {right 100}} {
    dict merge {guard 1 viagt 0 viagb 0} $params [list viagl $left viagr $right]
}

proc side_x {side u} {
    global axis
    expr {$axis + $side * $u}
}

# units on shared bars (or gap apart), centred on the axis, ring bottoms at y0
proc pair_row {y0 units {gap 0}} {
    global axis
    set width [expr {$gap * ([llength $units] - 1)}]
    foreach unit $units {
        lassign $unit name device params
        lassign [ring_box $device $params] fx0 fy0 fx1 fy1
        set width [expr {$width + $fx1 - $fx0}]
    }
    mos_row [expr {$axis - $width / 2.0}] [expr {$y0 - $fy0}] $units $gap
}

proc ring_of {row name} {dict get [dict get $row $name] ring}

# gate pads joined beside the strips on one side (-1 left, 1 right); returns {x bottom top}
proc gate_strap {dev side} {
    set pads [dict get $dev pads]
    set strips [dict get $dev strips]
    set ys [lmap {xg yg} $pads {set yg}]
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [tcl::mathfunc::max {*}$ys]
    if {$top == $bottom} {
        wire m1 [list [lindex $pads 0] $bottom [lindex $pads end-1] $bottom] 0.23
        return [list [lindex $pads [expr {$side > 0 ? "end-1" : 0}]] $bottom $bottom]
    }
    set xstrap [expr {$side > 0 ? [lindex $strips end] + 0.42 : [lindex $strips 0] - 0.42}]
    foreach {xg yg} $pads {wire m1 [list $xg $yg $xstrap $yg] 0.23}
    wire m1 [list $xstrap $bottom $xstrap $top] 0.16
    return [list $xstrap $bottom $top]
}

# dummy tied to its side bar (-1 left, 1 right, 0 both): strips joined above, gate pads joined to the strips
proc tie_dummy {dev {side 0}} {
    lassign [dict get $dev ring] rx0 ry0 rx1 ry1
    set strips [dict get $dev strips]
    set sy0 [dict get $dev sy0]
    set sy1 [dict get $dev sy1]
    set xl [expr {[lindex $strips 0] - 0.115}]
    set xr [expr {[lindex $strips end] + 0.115}]
    paint_box m1 [expr {$side > 0 ? $xl : $rx0}] $sy1 [expr {$side < 0 ? $xr : $rx1}] [expr {$sy1 + 0.4}]
    foreach {xg yg} [dict get $dev pads] {
        if {$yg < $sy0} {
            paint_box m1 $xl [expr {$yg - 0.115}] $xr $sy0
        } else {
            paint_box m1 $xl $sy1 $xr [expr {$yg + 0.115}]
        }
    }
}

# strips by net onto m2 lines at the heights in y_of, each line across its own strips; returns {net {x0 x1}}
proc strip_lines {dev nets y_of} {
    set xs {}
    foreach net $nets xstrip [dict get $dev strips] {
        if {$net eq "-"} continue
        via $xstrip [dict get $y_of $net] m1 m2
        dict lappend xs $net $xstrip
    }
    dict for {net list} $xs {
        set x0 [tcl::mathfunc::min {*}$list]
        set x1 [tcl::mathfunc::max {*}$list]
        wire m2 [list $x0 [dict get $y_of $net] $x1 [dict get $y_of $net]]
        dict set xs $net [list $x0 $x1]
    }
    return $xs
}

# strips straight up to the ring's top bar (rings with top-bar metal)
proc strips_up {dev ks} {
    foreach k $ks {strip_to_ring $dev $k}
}

# power rails: m4 (or m2) from points on m1 to an m3 column at the cluster's left edge
proc rail {net y xs {layer m4}} {
    global column
    set x0 [dict get $column $net x]
    foreach x $xs {via $x $y m1 $layer}
    wire $layer [list $x0 $y [tcl::mathfunc::max {*}$xs] $y]
    via $x0 $y $layer m3
    dict set column $net ys [concat [dict get $column $net ys] $y]
}

# resistor with its ring on the side bars, centred at x, ring bottom at y0; end stripes of arrays are tied to
# the ring. Returns the inner stripes' ends {x top x bottom} and the ring.
proc res_at {name device l nx x y0} {
    set params [list guard 1 viagt 0 viagb 0 viagl 100 viagr 100 l $l nx $nx]
    lassign [dict get [gen_cell $device $params] fixed] fx0 fy0 fx1 fy1
    set dev [res $name $device [expr {$x - ($fx0 + $fx1) / 2.0}] [expr {$y0 - $fy0}] $params]
    set ends [dict get $dev ends]
    lassign [dict get $dev ring] gx0 gy0 gx1 gy1
    if {$nx > 2} {
        foreach k [list 0 [expr {$nx - 1}]] xg [list $gx0 $gx1] {
            lassign [lindex $ends $k] xs yt - yb
            foreach ye [list $yt $yb] {wire m1 [list $xg $ye $xs $ye] 0.23}
        }
        set ends [lrange $ends 1 end-1]
    }
    return [dict create ends $ends ring [list $gx0 $gy0 $gx1 $gy1]]
}

# stripes in series: the first link at the end away from start (top or bottom), then alternating
proc chain {ends start} {
    set at [expr {$start eq "top" ? "bottom" : "top"}]
    foreach a [lrange $ends 0 end-1] b [lrange $ends 1 end] {
        lassign $a xa ta - ba
        lassign $b xb tb - bb
        set y [expr {$at eq "top" ? $ta : $ba}]
        wire m1 [list $xa $y $xb $y] 0.23
        set at [expr {$at eq "top" ? "bottom" : "top"}]
    }
}

# the edge of a ring away from the axis
proc outer {side ring} {
    lindex $ring [expr {$side < 0 ? 0 : 2}]
}

# a line to the spine: m2 to the cluster's left edge and up to m4 there, where the parent carries it on
proc edge_link {net y xs} {
    global bus_lift links
    wire m2 [list [tcl::mathfunc::max {*}$xs] $y $bus_lift $y]
    via $bus_lift $y m2 m4
    lappend links $net $y
}

proc draw_path {x_left} {
    global axis column nfet lvt nvt pfet po po_wide bus_lift links
    set axis [expr {$x_left + 71.0}]
    set bus_lift [expr {$x_left - 0.5}]
    set column [dict create vss [dict create x [expr {$x_left + 0.5}] ys {}] \
        vdd [dict create x [expr {$x_left + 2.0}] ys {}]]
    set sides {-1 1}
    set net_of {
        -1 {in inp g gp d dp tail tailp go go out rect stack stack_a hold hold_a filt filt_a det det ib ib_det}
         1 {in inn g gn d dn tail tailn go goi out rect_idle stack stack_b hold hold_b filt filt_b det rep ib ib_rep}
    }
    set ports {}

    set links {}
    set y_pin -3.0
    set u_out {-1 66.0 1 53.0}

    # columns to the spine below everything
    foreach net {vss vdd} y {-0.6 -1.6} {
        set x0 [dict get $column $net x]
        edge_link $net $y $x0
        via $x0 $y m2 m3
        dict set column $net ys [list $y]
    }

    # input capacitors C1 C2 and gate resistors R2 R3, five stripes each in series, on the axis between them
    set y_in {-1 1.5 1 0.5}
    set y_vcm 2.5
    set array [res_at r23 $po 10 12 $axis 3.5]
    set ends [dict get $array ends]
    lassign [dict get $array ring] gx0 gy0 gx1 gy1
    set ends_of [dict create -1 [lrange $ends 0 4] 1 [lreverse [lrange $ends 5 9]]]
    foreach side $sides {chain [dict get $ends_of $side] top}
    lassign [lindex $ends 4] x5 - - y5
    lassign [lindex $ends 5] x6
    wire m1 [list $x5 $y5 $x6 $y5] 0.23
    wire m1 [list $x5 $y5 $x5 $y_vcm] 0.23
    via $x5 $y_vcm m1 m2
    edge_link vcm $y_vcm $x5
    foreach xg [list $gx0 $gx1] {wire m1 [list $xg 3.0 $xg [expr {$gy0 + 0.5}]] 0.23}
    rail vss 3.0 [list $gx0 $gx1] m2
    set y_gp [expr {$gy1 + 1.0}]
    foreach side $sides {
        set nets [dict get $net_of $side]
        set cap [mim [expr {$side < 0 ? "c1" : "c2"}] [side_x $side 14.43] 10.2 {w 12 l 12}]
        lassign [dict get $cap top] xt yt
        wire m4 [list $xt $yt $xt $y_pin]
        via $xt $y_pin m4 m3
        dict set ports [dict get $nets in] [list m3 $xt $y_pin]
        set xb [side_x $side 8.5]
        wire m3 [list $xb 16.0 $xb $y_gp]
        via $xb $y_gp m3 m1
        lassign [lindex [dict get $ends_of $side] 0] xr yr
        wire m1 [list $xr $yr $xr $y_gp] 0.23
        dict set gate_line $side [list $xb $xr]
    }

    # input pair M9 M10 between dummies, tails M2 M3 beyond them
    set y_row [expr {$y_gp + 1.7}]
    set unit {w 5 l 0.15 nf 4}
    set dummy {w 5 l 0.15 nf 1}
    set row [pair_row $y_row [list [list d9l $nfet [cell_params $dummy 100 0]] [list m9 $nfet [cell_params $unit 0 100]] \
        [list m10 $nfet [cell_params $unit 100 0]] [list d9r $nfet [cell_params $dummy 0 100]]]]
    lassign [ring_of $row m9] - ry0 - ry1
    set yc_i [expr {($ry0 + $ry1) / 2.0}]
    set y_top_i $ry1
    set y_of [dict create tail [expr {$yc_i - 1.2}] vss $yc_i d [expr {$yc_i + 1.2}]]
    set rail_i {}
    foreach side $sides name {m9 m10} dname {d9l d9r} {
        set dev [dict get $row $name]
        tie_dummy [dict get $row $dname] $side
        lappend rail_i [outer $side [ring_of $row $dname]]
        lassign [gate_strap $dev $side] xg yb yt
        lassign [dict get $gate_line $side] xb xr
        wire m1 [list $xg $yb $xg $y_gp] 0.23
        wire m1 [list $xb $y_gp $xr $y_gp $xg $y_gp] 0.23
        dict set pair $side $dev
        dict set pair_lines $side [strip_lines $dev {tail d tail d tail} $y_of]
    }
    set tail {w 5 l 1 nf 7 topc 0}
    lassign [ring_box $nfet [cell_params $tail]] fx0 fy0 fx1 fy1
    set ib_xs {}
    foreach side $sides name {m2 m3} dname {d9l d9r} {
        set edge [outer $side [ring_of $row $dname]]
        set xc [expr {$edge + $side * (0.6 + ($fx1 - $fx0) / 2.0)}]
        set dev [mos $name $nfet $xc [expr {$y_row - $fy0}] [cell_params $tail]]
        set strips [dict get $dev strips]
        set nets [expr {$side < 0 ? {vss tail vss tail vss tail vss tail} : {tail vss tail vss tail vss tail vss}}]
        strip_lines $dev $nets $y_of
        lassign [dict get $dev ring] tx0 ty0 tx1 ty1
        set xs [dict get $pair_lines $side tail]
        set xi [expr {$side < 0 ? [lindex $xs 0] : [lindex $xs 1]}]
        set xo [expr {$side < 0 ? [lindex $strips end] : [lindex $strips 0]}]
        wire m2 [list $xi [dict get $y_of tail] $xo [dict get $y_of tail]]
        set xv [expr {$side < 0 ? [lindex $strips 0] : [lindex $strips end]}]
        set xbar [outer $side [list $tx0 $ty0 $tx1 $ty1]]
        dict set tail_edge $side $xbar
        wire m2 [list $xv $yc_i $xbar $yc_i]
        lappend rail_i $xbar
        lassign [gate_strap $dev $side] xg yg
        set y_ib [expr {$ty0 - 0.9}]
        wire m1 [list $xg $yg $xg $y_ib] 0.23
        via $xg $y_ib m1 m2
        lappend ib_xs $xg
    }
    wire m2 [list [lindex $ib_xs 0] $y_ib [lindex $ib_xs 1] $y_ib]
    edge_link ib_rect $y_ib [lindex $ib_xs 0]
    set tail_ib [list [lindex $ib_xs 1] $y_ib]

    # follower M28 and its sink M29 on the main side only, outside the main tail
    set m28 {w 10 l 0.15 nf 12}
    set m29 {w 10 l 1 nf 18 topc 0}
    lassign [ring_box $lvt [cell_params $m28 100 0]] ax0 ay0 ax1 ay1
    lassign [ring_box $nfet [cell_params $m29 100 0]] bx0 by0 bx1 by1
    set edge [expr {[dict get $tail_edge -1] - 0.6}]
    set follower [mos m28 $lvt [expr {$edge - $ax1}] [expr {$y_row - $ay0}] [cell_params $m28 100 0]]
    set edge [expr {$edge - ($ax1 - $ax0) - 0.6}]
    set sink [mos m29 $nfet [expr {$edge - $bx1}] [expr {$y_row - $by0}] [cell_params $m29 100 0]]
    set yc_m [expr {$y_row + ($ay1 - $ay0) / 2.0}]
    set y_of_m [dict create vdd [expr {$yc_m - 1.2}] vss $yc_m dpf [expr {$yc_m + 1.2}]]
    set lines_f [strip_lines $follower [strip_nets {vdd dpf} 12] $y_of_m]
    set lines_s [strip_lines $sink [strip_nets {vss dpf} 18] $y_of_m]
    set x_dpf [list [lindex [dict get $lines_s dpf] 1] [lindex [dict get $lines_f dpf] 0]]
    wire m2 [list [lindex $x_dpf 0] [dict get $y_of_m dpf] [lindex $x_dpf 1] [dict get $y_of_m dpf]]
    set y_vss_m [dict get $y_of_m vss]
    set sink_bar [lindex [dict get $sink ring] 0]
    set follower_bar [lindex [dict get $follower ring] 0]
    wire m2 [list $sink_bar $y_vss_m $follower_bar $y_vss_m]
    foreach xbar [list $sink_bar $follower_bar] {via $xbar $y_vss_m m1 m2}
    lassign [gate_strap $follower 1] xg - yt
    dict set dp_gate x $xg
    dict set dp_gate y $yt
    lassign [gate_strap $sink -1] xg yg
    wire m1 [list $xg $yg $xg $y_ib] 0.23
    via $xg $y_ib m1 m2
    set strips [dict get $sink strips]
    rail vss $y_vss_m [list [lindex $strips 4]]
    set strips [dict get $follower strips]
    rail vdd [dict get $y_of_m vdd] [list [lindex $strips 0]]
    set x_dpf [expr {([lindex $x_dpf 0] + [lindex $x_dpf 1]) / 2.0}]

    # tail resistor R4 on the axis above the pair; its ring ties to the substrate only
    set r4 [res_at r4 $po_wide 0.51 1 $axis [expr {$y_top_i + 0.8}]]
    lassign [lindex [dict get $r4 ends] 0] x4 y4t - y4b
    lassign [dict get $r4 ring] r4x0 r4y0 r4x1 r4y1
    foreach side $sides y_end [list $y4b $y4t] {
        set xs [dict get $pair_lines $side tail]
        set xi [expr {$side < 0 ? [lindex $xs 1] : [lindex $xs 0]}]
        via $xi [dict get $y_of tail] m2 m3
        wire m3 [list $xi [dict get $y_of tail] $xi $y_end]
        via $xi $y_end m3 m2
        wire m2 [list $xi $y_end $x4 $y_end]
        via $x4 $y_end m2 m1
    }

    # coupling capacitors C3 (dpf to go) and C4 (vdd to goi), their top edges level under the go line, drain
    # loads R5 R6 outside them
    set y_d [expr {$r4y1 - 1.6}]
    wire m1 [list [dict get $dp_gate x] [dict get $dp_gate y] [dict get $dp_gate x] $y_d] 0.23
    via [dict get $dp_gate x] $y_d m1 m2
    set y_cap [expr {$y_d + 2.5}]
    set y_vdd [expr {$y_cap + 48.4 + 1.6}]
    set y_go [expr {$y_vdd + 3.0}]
    set y_vss2 [expr {$y_row + 10.5}]
    set rail_vss2 {}
    set rail_vdd {}
    foreach side $sides size {48 14} u_load {63.2 27.5} {
        set nets [dict get $net_of $side]
        set xd [lindex [dict get $pair_lines $side d] [expr {$side < 0 ? 0 : 1}]]
        via $xd [dict get $y_of d] m2 m3
        wire m3 [list $xd [dict get $y_of d] $xd $y_d]
        via $xd $y_d m3 m2
        set xr [side_x $side $u_load]
        set r56 [res_at [expr {$side < 0 ? "r5" : "r6"}] $po_wide 15 1 $xr [expr {$y_d - 1.645}]]
        lassign [lindex [dict get $r56 ends] 0] - yrt - yrb
        via $xr $yrb m1 m2
        wire m2 [list $xd $y_d $xr $y_d]
        wire m1 [list $xr $yrt $xr $y_vdd] 0.23
        lappend rail_vdd $xr
        lappend rail_vss2 [outer $side [dict get $r56 ring]]
        set x_cap [side_x $side [expr {10.0 + $size / 2.0 + 0.93}]]
        set cap [mim [expr {$side < 0 ? "c3" : "c4"}] $x_cap [expr {$y_cap + 48.2 - $size / 2.0}] [list w $size l $size]]
        lassign [dict get $cap top] xt yt
        if {$side < 0} {
            # dpf rises on m3 to 1.9 um short of the bottom plate (capm.11 wants 1.34 um to unrelated m3) and
            # crosses onto the top plate on m4
            lassign [dict get $cap bottom_box] - by0
            set yv [expr {$by0 - 1.9}]
            set y_dpf [dict get $y_of_m dpf]
            via $x_dpf $y_dpf m2 m3
            wire m3 [list $x_dpf $y_dpf $x_dpf $yv]
            via $x_dpf $yv m3 m4
            wire m4 [list $x_dpf $yv $x_dpf [expr {$by0 + 3.0}]]
        } else {
            wire m4 [list $xt $yt $xt $y_vdd]
        }
        set xb [side_x $side 11.0]
        wire m3 [list $xb [expr {$y_cap + 48.0}] $xb $y_go]
        via $xb $y_go m3 m2
        dict set go_x $side $xb
    }
    rail vdd $y_vdd $rail_vdd

    # gate resistors R9 and R12 between the axis and the capacitors, their rings under the go line, because
    # the line's vias would land on the end contacts inside the ring; the rings are tied to an m2 line of
    # their own, since the capacitors' top plates leave no room for an m4 rail at that height
    set y_vss3 [expr {$y_go - 8.0}]
    set rail_vss3 {}
    foreach side $sides l {6 20} nx {1 3} u {5.23 3.57} {
        set array [res_at [expr {$side < 0 ? "r9" : "r12"}] $po $l $nx [side_x $side $u] [expr {$y_go - $l - 5.89}]]
        set ends [dict get $array ends]
        if {$side > 0} {set ends [lreverse $ends]}
        lappend rail_vss3 [outer $side [dict get $array ring]]
        chain $ends top
        lassign [lindex $ends 0] xg yg
        wire m1 [list $xg $yg $xg $y_go] 0.23
        via $xg $y_go m1 m2
        wire m2 [list [dict get $go_x $side] $y_go $xg $y_go]
        lassign [lindex $ends end] xv - - yv
        dict set vgb_end $side [list $xv $yv]
    }

    # far ends out to the spine on m2
    foreach side $sides {
        lassign [dict get $vgb_end $side] xv yv
        via $xv $yv m1 m2
        edge_link vgb $yv $xv
    }
    rail vss $y_vss3 $rail_vss3 m2
    rail vss $y_vss2 $rail_vss2

    # drivers M12 M13 between dummies
    set y_p [expr {$y_go + 1.5}]
    set unit {w 20 l 0.25 nf 32}
    set dummy {w 20 l 0.25 nf 1}
    set row [pair_row $y_p [list [list d12l $pfet [cell_params $dummy 100 0]] [list m12 $pfet [cell_params $unit 0 100]] \
        [list m13 $pfet [cell_params $unit 100 0]] [list d12r $pfet [cell_params $dummy 0 100]]]]
    lassign [ring_of $row m12] - ry0 - ry1
    set yc [expr {($ry0 + $ry1) / 2.0}]
    set y_of [dict create vdd [expr {$yc - 2.0}] out [expr {$yc + 2.0}]]
    set rail_p {}
    set y_rect [expr {$ry1 + 1.05}]
    foreach side $sides name {m12 m13} dname {d12l d12r} {
        set dev [dict get $row $name]
        tie_dummy [dict get $row $dname] $side
        lappend rail_p [outer $side [ring_of $row $dname]]
        lassign [gate_strap $dev $side] xg yb yt
        wire m1 [list $xg $yb $xg $y_go] 0.23
        via $xg $y_go m1 m2
        wire m2 [list $xg $y_go [dict get $go_x $side] $y_go]
        set lines [strip_lines $dev [strip_nets {vdd out} 32] $y_of]
        set strips [dict get $dev strips]
        lappend rail_p [expr {$side < 0 ? [lindex $strips 0] : [lindex $strips end]}]
        set xo [expr {$side < 0 ? [lindex $strips 3] : [lindex $strips 1]}]
        via $xo [dict get $y_of out] m2 m3
        wire m3 [list $xo [dict get $y_of out] $xo $y_rect]
        via $xo $y_rect m3 m2
        dict set out_xs $side [list $xo]
    }
    rail vdd [dict get $y_of vdd] $rail_p
    set y_top_p $ry1

    # followers: M3 of the main detector, M3 of the replica and the bias loop's sense follower M15, a
    # dummy follower opposite M15, dummies at the ends
    set y_f [expr {$y_rect + 1.5}]
    set unit {w 10 l 0.15 nf 12}
    set dummy {w 10 l 0.15 nf 1}
    set row [pair_row $y_f [list [list d3l $lvt [cell_params $dummy]] [list f3 $lvt [cell_params $unit 100 0]] \
        [list m3a $lvt [cell_params $unit 0 100]] [list m3b $lvt [cell_params $unit 100 0]] \
        [list m15 $lvt [cell_params $unit 0 0]] [list d3r $lvt [cell_params $dummy 0 100]]]]
    lassign [ring_of $row m3a] - ry0 - ry1
    set yc_f [expr {($ry0 + $ry1) / 2.0}]
    set y_top_f $ry1
    set y_of [dict create vdd [expr {$yc_f - 3.0}] stack [expr {$yc_f + 3.0}] rzs [expr {$yc_f + 4.0}]]
    tie_dummy [dict get $row d3l]
    tie_dummy [dict get $row f3] -1
    tie_dummy [dict get $row d3r] 1
    set rail_f {}
    set rail_fs [list [lindex [ring_of $row d3l] 0] [lindex [ring_of $row d3r] 2]]
    set fnets {vdd stack vdd stack vdd stack vdd stack vdd stack vdd stack vdd}
    foreach side $sides name {m3a m3b} {
        set dev [dict get $row $name]
        lassign [gate_strap $dev $side] xg yb yt
        wire m1 [list $xg $yb $xg $y_rect] 0.23
        via $xg $y_rect m1 m2
        dict lappend out_xs $side $xg
        set lines [strip_lines $dev $fnets $y_of]
        set strips [dict get $dev strips]
        lappend rail_f [expr {$side < 0 ? [lindex $strips 0] : [lindex $strips end]}]
        dict set stack_line $side [dict get $lines stack]
    }
    set dev [dict get $row m15]
    lassign [gate_strap $dev 1] xg yb yt
    wire m1 [list $xg $yb $xg $y_rect] 0.23
    via $xg $y_rect m1 m2
    dict lappend out_xs 1 $xg
    set lines [strip_lines $dev [string map {stack rzs} $fnets] $y_of]
    lappend rail_f [lindex [dict get $dev strips] end]
    edge_link rzs [dict get $y_of rzs] [lindex [dict get $lines rzs] 1]
    rail vdd [dict get $y_of vdd] $rail_f
    set half_f [expr {$axis - [lindex [ring_of $row d3l] 0]}]

    # diode loads M26 M27 and sinks M24 M25 beside the followers, on the bias line below them
    set y_ib2 [expr {$y_rect + 0.75}]
    set load {w 4 l 0.5 nf 3 topc 0}
    set sink {w 4 l 2 nf 10 topc 0}
    lassign [ring_box $nfet $load] lx0 ly0 lx1 ly1
    lassign [ring_box $nfet $sink] sx0 sy0 sx1 sy1
    set width [expr {$lx1 - $lx0 + $sx1 - $sx0}]
    set y_vss_f [expr {$y_f + $ly1 - $ly0}]
    foreach side $sides load_name {m26 m27} sink_name {m24 m25} {
        set x_inner [side_x $side [expr {$half_f + 0.6}]]
        if {$side < 0} {
            set units [list [list $sink_name $nfet $sink] [list $load_name $nfet $load]]
            set x0 [expr {$x_inner - $width}]
        } else {
            set units [list [list $load_name $nfet $load] [list $sink_name $nfet $sink]]
            set x0 $x_inner
        }
        set pair_units [mos_row $x0 [expr {$y_f - $ly0}] $units]
        set dev [dict get $pair_units $load_name]
        strips_up $dev {0 2}
        lassign [gate_strap $dev 1] xg yg
        set strips [dict get $dev strips]
        wire m1 [list $xg $yg [lindex $strips 3] $yg] 0.23
        foreach k {1 3} {
            set xs [lindex $strips $k]
            wire m1 [list $xs [dict get $dev sy0] $xs $y_rect] 0.23
            via $xs $y_rect m1 m2
            dict lappend out_xs $side $xs
        }
        set dev [dict get $pair_units $sink_name]
        strips_up $dev {0 2 4 6 8 10}
        set yc_s [expr {([lindex [dict get $dev ring] 1] + [lindex [dict get $dev ring] 3]) / 2.0}]
        set lines [strip_lines $dev [strip_nets {- out} 10] [dict create out $yc_s]]
        set xo [lindex [dict get $dev strips] 5]
        via $xo $yc_s m2 m3
        wire m3 [list $xo $yc_s $xo $y_rect]
        via $xo $y_rect m3 m2
        dict lappend out_xs $side $xo
        lassign [gate_strap $dev $side] xg yg
        wire m1 [list $xg $yg $xg $y_ib2] 0.23
        via $xg $y_ib2 m1 m2
        dict set ib_x $side $xg
        # the generator's top bars stop short of the shared corner, so one m1 bar covers the pair
        lassign [row_span $pair_units] px0 py0 px1 py1
        wire m1 [list $px0 $py1 $px1 $py1] 0.23
        lappend rail_fs [expr {($px0 + $px1) / 2.0}]
    }
    # the sinks' bias line stays off the rect lines: the main sink's runs straight out, the replica's down to
    # the tails' line
    edge_link ib_rect $y_ib2 [dict get $ib_x -1]
    set xv [side_x 1 30.0]
    wire m2 [list [dict get $ib_x 1] $y_ib2 $xv $y_ib2]
    via $xv $y_ib2 m2 m3
    lassign $tail_ib xt yt
    wire m3 [list $xv $y_ib2 $xv $yt]
    via $xv $yt m3 m2
    wire m2 [list $xt $yt $xv $yt]
    rail vss $y_vss_f $rail_fs

    # rectifier loads R10 R13 beyond the sinks, two stripes of 20 um in series each: the inner stripe's top on
    # the rect line, the outer stripe's top on the ring, which a rail near its bottom ties to vss
    set rail_r {}
    foreach side $sides name {r10 r13} {
        set r [res_at $name $po_wide 20 2 [side_x $side 48.5] [expr {$y_rect - 23.645}]]
        set ends [dict get $r ends]
        if {$side < 0} {set ends [lreverse $ends]}
        chain $ends top
        lassign [lindex $ends 0] xr yt
        via $xr $yt m1 m2
        dict lappend out_xs $side $xr
        set ring [dict get $r ring]
        set xbar [outer $side $ring]
        lassign [lindex $ends 1] xs ys
        wire m1 [list $xs $ys $xbar $ys] 0.23
        lappend rail_r $xbar
        set y_r [expr {[lindex $ring 1] + 2.0}]
    }
    rail vss $y_r $rail_r
    rail vss $yc_i $rail_i
    foreach side $sides {
        set xs [dict get $out_xs $side]
        wire m2 [list [tcl::mathfunc::min {*}$xs] $y_rect [tcl::mathfunc::max {*}$xs] $y_rect]
        set net [lindex [dict get $net_of $side] [expr {[lsearch [dict get $net_of $side] out] + 1}]]
        dict set ports $net [list m2 [side_x $side 12.0] $y_rect]
    }

    # stacked diodes M4 of both detectors, native, their rings 0.6 um apart
    set y_k [expr {$y_top_f + 1.5}]
    set unit [cell_params {w 10 l 0.9 nf 6 topc 0}]
    set dummy [cell_params {w 10 l 0.9 nf 1 topc 0}]
    set row [pair_row $y_k [list [list d4l $nvt $dummy] [list m4a $nvt $unit] [list m4b $nvt $unit] \
        [list d4r $nvt $dummy]] 0.6]
    lassign [ring_of $row m4a] - ry0 - ry1
    set yc [expr {($ry0 + $ry1) / 2.0}]
    set y_top_k $ry1
    set y_of [dict create hold [expr {$yc - 2.0}] stack [expr {$yc + 2.0}]]
    set y_hold_k [dict get $y_of hold]
    set rail_k {}
    foreach name {d4l d4r} {tie_dummy [dict get $row $name]}
    # one bar of each ring, because the bars of neighbouring rings stand too close for two via stacks
    foreach name {d4l m4a m4b d4r} k {0 2 2 2} {lappend rail_k [lindex [ring_of $row $name] $k]}
    foreach side $sides name {m4a m4b} {
        set dev [dict get $row $name]
        set lines [strip_lines $dev {hold stack hold stack hold stack hold} $y_of]
        lassign [gate_strap $dev 1] - yg
        # the follower's source line runs up to the gate line and the drain line
        set pads [dict get $dev pads]
        set xs [lindex $pads [expr {$side < 0 ? 4 : 6}]]
        via $xs [expr {$yc_f + 3.0}] m2 m3
        wire m3 [list $xs [expr {$yc_f + 3.0}] $xs [dict get $y_of stack]]
        via $xs $yg m3 m1
        via $xs [dict get $y_of stack] m3 m2
        set strips [dict get $dev strips]
        dict set hold_x $side [lindex $strips [expr {$side < 0 ? 4 : 2}]]
    }
    rail vss $yc $rail_k

    # sinks M2 of both detectors between dummies
    set y_h [expr {$y_top_k + 1.8}]
    set unit [cell_params {w 4 l 5 nf 1 topc 0}]
    set row [pair_row $y_h [list [list d2l $nfet $unit] [list m2a $nfet $unit] [list m2b $nfet $unit] \
        [list d2r $nfet $unit]]]
    lassign [ring_of $row m2a] - ry0 - ry1
    set yc [expr {($ry0 + $ry1) / 2.0}]
    set y_hold [expr {$ry1 + 1.0}]
    foreach name {d2l d2r} {tie_dummy [dict get $row $name]}
    set rail_h [list [lindex [ring_of $row d2l] 0] [lindex [ring_of $row d2r] 2]]
    foreach side $sides name {m2a m2b} drop {0.8 1.8} {
        set nets [dict get $net_of $side]
        set dev [dict get $row $name]
        set strips [dict get $dev strips]
        set k_hold [expr {$side < 0 ? 1 : 0}]
        set k_vss [expr {1 - $k_hold}]
        set xs [lindex $strips $k_hold]
        wire m1 [list $xs [dict get $dev sy1] $xs $y_hold] 0.23
        via $xs $y_hold m1 m2
        dict lappend hold_xs $side $xs
        set xv [lindex $strips $k_vss]
        set xbar [outer $side [dict get $dev ring]]
        via $xv $yc m1 m2
        wire m2 [list $xv $yc $xbar $yc]
        lappend rail_h $xbar
        lassign [gate_strap $dev 1] xg yg
        set y_ib [expr {$ry0 - $drop}]
        wire m1 [list $xg $yg $xg $y_ib] 0.23
        via $xg $y_ib m1 m2
        edge_link [dict get $nets ib] $y_ib $xg
        set xh [dict get $hold_x $side]
        via $xh $y_hold_k m2 m3
        wire m3 [list $xh $y_hold_k $xh $y_hold]
        via $xh $y_hold m3 m2
        dict lappend hold_xs $side $xh
    }
    rail vss $yc $rail_h

    # hold and filter of each detector: C1 and R1 on hold, R2 up to filt, C2 and R3 on filt, R3 up to det
    set y_filt [expr {$y_hold + 5.0}]
    set y_vss_d [expr {$y_hold + 19.0}]
    set rail_d {}
    foreach side $sides {
        set nets [dict get $net_of $side]
        set cap [mim [expr {$side < 0 ? "c1a" : "c1b"}] [side_x $side 6.43] [expr {$y_hold + 2.4 + 4.2}] {w 8 l 8}]
        lassign [dict get $cap top] xt yt
        wire m4 [list $xt $yt $xt $y_hold]
        via $xt $y_hold m4 m2
        dict lappend hold_xs $side $xt
        lassign [dict get $cap bottom_box] bx0 by0 bx1 by1
        set xb [expr {($bx0 + $bx1) / 2.0 + 2.0}]
        wire m3 [list $xb [expr {$by1 - 0.5}] $xb $y_vss_d]
        via $xb $y_vss_d m3 m2
        lappend rail_d $xb

        set r1 [res_at [expr {$side < 0 ? "r1a" : "r1b"}] $po 10 1 [side_x $side 14.5] [expr {$y_hold - 1.645}]]
        lassign [lindex [dict get $r1 ends] 0] xr yt - yb
        via $xr $yb m1 m2
        dict lappend hold_xs $side $xr
        wire m1 [list $xr $yt $xr $y_vss_d] 0.23
        via $xr $y_vss_d m1 m2
        lappend rail_d $xr
        set r2 [res_at [expr {$side < 0 ? "r2a" : "r2b"}] $po 3 1 [side_x $side 17.0] [expr {$y_hold - 1.645}]]
        lassign [lindex [dict get $r2 ends] 0] xr2 yt2 - yb2
        via $xr2 $yb2 m1 m2
        dict lappend hold_xs $side $xr2
        via $xr2 $yt2 m1 m2
        set r3 [res_at [expr {$side < 0 ? "r3a" : "r3b"}] $po 4 1 [side_x $side 19.0] [expr {$y_filt - 1.645}]]
        lassign [lindex [dict get $r3 ends] 0] xr3 yt3 - yb3
        via $xr3 $yb3 m1 m2
        foreach r [list $r1 $r2 $r3] {
            lassign [dict get $r ring] rx0 ry0 rx1 ry1
            foreach xg [list $rx0 $rx1] {
                wire m1 [list $xg [expr {$ry1 - 0.5}] $xg $y_vss_d] 0.23
                via $xg $y_vss_d m1 m2
            }
            lappend rail_d $rx0 $rx1
        }
        set cap [mim [expr {$side < 0 ? "c2a" : "c2b"}] [side_x $side 27.0] [expr {$y_filt + 2.4 + 4.2}] {w 10 l 10}]
        lassign [dict get $cap top] xt yt
        wire m4 [list $xt $yt $xt $y_filt]
        via $xt $y_filt m4 m2
        wire m2 [list $xr2 $y_filt $xt $y_filt]
        lassign [dict get $cap bottom_box] bx0 by0 bx1 by1
        set xb [expr {$bx0 + 1.0}]
        wire m3 [list $xb [expr {$by1 - 0.5}] $xb $y_vss_d]
        via $xb $y_vss_d m3 m2
        lappend rail_d $xb
        set xs [dict get $hold_xs $side]
        wire m2 [list [tcl::mathfunc::min {*}$xs] $y_hold [tcl::mathfunc::max {*}$xs] $y_hold]
        # det and rep run out beyond the filter capacitor and along the cluster's side to the input edge
        set xo [side_x $side [dict get $u_out $side]]
        via $xr3 $yt3 m1 m2
        wire m2 [list $xr3 $yt3 $xo $yt3]
        via $xo $yt3 m2 m3
        wire m3 [list $xo $yt3 $xo $y_pin]
        dict set ports [dict get $nets det] [list m3 $xo $y_pin]
    }
    set x0 [dict get $column vss x]
    wire m2 [list $x0 $y_vss_d [tcl::mathfunc::max {*}$rail_d] $y_vss_d]
    via $x0 $y_vss_d m2 m3
    dict set column vss ys [concat [dict get $column vss ys] $y_vss_d]

    # columns
    dict for {net entry} $column {
        set ys [dict get $entry ys]
        set x [dict get $entry x]
        wire m3 [list $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]] 0.8
    }
    return $ports
}

# bias loop of the rectifier and the detectors' mirror inputs, in rows on the spine
proc bias_rows {x y} {
    global nfet lvt nvt pfet

    # stacked diode M16 and amplifier M4
    set y [device_row $x $y vss [matched m16 $nvt {w 10 l 0.9 nf 2 topc 0} {w 10 l 0.9 nf 1 topc 0} aaa \
        {rzs rz rzs} rzs {} {}] 0.6]
    set y [device_row $x $y vss [list [list m4 $lvt {w 10 l 0.5 nf 2 topc 0} {vss vgb vss} ctl]]]
    set y [device_row $x $y vdd [list [list m11 $pfet {w 10 l 0.25 nf 32} [strip_nets {vgb vdd} 32] vgb 1]]]

    # mirror inputs M1 of the rectifier and both detectors, M5, and the amplifier's load M22 M23
    set w2 {w 2 l 1 nf 1 topc 0}
    set w2l {w 2 l 2 nf 1 topc 0}
    set y [device_row $x $y vss [list [list m1 $nfet $w2 {ib_rect vss} ib_rect 1] [list m5 $nfet $w2 {pcm vss} ib_rect] \
        [list m1a $nfet $w2 {ib_det vss} ib_det 1] [list m1b $nfet $w2 {ib_rep vss} ib_rep 1] \
        [list m22 $nfet $w2l {ctl vss} om] [list m23 $nfet $w2l {om vss} om 1]]]
    set y [device_row $x $y vss [list [list m17 $nfet {w 4 l 5 nf 1 topc 0} {rz vss} ib_rect]]]
    set w4 {w 4 l 1 nf 1 topc 0}
    set y [device_row $x $y vdd [list [list m6 $pfet $w4 {pcm vdd} pcm 1] [list m7 $pfet $w4 {vcm vdd} pcm] \
        [list m18 $pfet $w4 {vref vdd} pcm] [list m20 $pfet $w4 {ctl ot} rz] [list m21 $pfet $w4 {om ot} vref]]]
    set y [device_row $x $y vdd [list [list m19 $pfet {w 1 l 1 nf 1 topc 0} {ot vdd} pcm]]]
    set y [device_row $x $y vss [list [list m8 $nfet {w 1 l 1 nf 1 topc 0} {vcm cmb} vcm 1]]]
    return $y
}

# the bias column on the spine at the left, the cluster to its right; the loop capacitor C5 stands above
# the bias rows, clear of the cluster's lines to the spine, which cross the column on m4
proc draw_det {} {
    global po row_right bus_lift links
    cellname create ook_det
    load ook_det
    set order {vdd vss inp inn rect rect_idle det rep ib_rect ib_det ib_rep}
    set x [spine_setup {ib_rect ib_det - ib_rep vdd pcm vcm cmb vgb ctl ctlz rzs rz vref ot om} 0.5]
    set row_right $x
    set y [bias_rows $x 0.0]
    res_row $x $y [list [list r1c $po 20 1 {{cmb vss}}] [list r16 $po 8.7 1 {{vref vss}}] \
        [list r17 $po 12 1 {{ctlz ctl}}]]
    set x_path [expr {$row_right + 2.0}]

    # the cluster is drawn with its inputs at the bottom and placed upside down, so that inp, inn, det and rep
    # leave at the block's top edge
    cellname create det_path
    load det_path
    set path_ports [draw_path $x_path]
    lassign [cell_bbox det_path] - cy0 - cy1
    load ook_det

    # C5 under the cluster, its plates taken out 2.2 um and 3.6 um clear of the MIM
    set cap [mim c5 [expr {$x_path + 4.0 + 25.93}] [expr {3.2 + 25.2}] {w 50 l 50}]
    lassign [dict get $cap bottom_box] px0 py0 px1 py1
    wire m3 [list [expr {$px0 + 1.0}] $py0 [expr {$px0 + 1.0}] 1.0]
    via [expr {$px0 + 1.0}] 1.0 m3 m2
    bus vss 1.0 [expr {$px0 + 1.0}]
    lassign [dict get $cap top] xt yt
    set y_top [expr {$py1 + 3.6}]
    wire m4 [list $xt $yt $xt $y_top]
    via $xt $y_top m4 m2
    bus ctlz $y_top $xt
    set bus_lift {}

    set y0 [expr {$y_top + 2.0 + $cy1}]
    getcell det_path v child 0 0 parent 0 [u $y0]
    foreach {net y} $links {
        set yp [expr {$y0 - $y}]
        set xt [spine_x $net]
        wire m4 [list $xt $yp [expr {$x_path - 0.5}] $yp]
        via $xt $yp m4 [expr {$net eq "vss" ? "m1" : "m3"}]
        spine_mark $net $yp
    }

    set spine_ports [spine_draw]
    set ports {}
    set index 1
    foreach net $order {
        if {[dict exists $path_ports $net]} {
            lassign [dict get $path_ports $net] layer px py
            set point [list $layer $px [expr {$y0 - $py}]]
            paint_box $layer [expr {$px - 0.2}] [expr {$y0 - $py - 0.2}] [expr {$px + 0.2}] [expr {$y0 - $py + 0.2}]
        } else {
            set point [dict get $spine_ports $net]
        }
        port_label $net {*}$point $index
        dict set ports $net $point
        incr index
    }
    return $ports
}

# zero-level buffer ota_buf and the core's passives

# rows placed unit by unit, each ring tied to vss or a bus

proc mos_row {x y units {gap 0}} {
    set placed {}
    set ring_y {}
    foreach unit $units {
        lassign $unit name device params
        set params [dict merge {guard 1 viagt 100 viagb 0 viagl 0 viagr 0} $params]
        lassign [dict get [gen_cell $device $params] fixed] fx0 fy0 fx1 fy1
        if {$ring_y eq {}} {
            set ring_y [list $fy0 $fy1]
            set xc [expr {$x - $fx0}]
        } else {
            if {$ring_y ne [list $fy0 $fy1]} {error "unit $name breaks the ring height of its row"}
            set xc [expr {$xc + $gap - $fx0}]
        }
        dict set placed $name [mos $name $device $xc $y $params]
        set xc [expr {$xc + $fx1}]
    }
    return $placed
}

proc row_span {placed} {
    set first [dict get [lindex [dict values $placed] 0] ring]
    set last [dict get [lindex [dict values $placed] end] ring]
    list [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $last 3]
}

# the ring's top bar carries vss on m1; the generator leaves gaps where rings meet
proc ring_to_vss {placed} {
    lassign [row_span $placed] x0 y0 x1 y1
    wire m1 [list [spine_x vss] $y1 $x1 $y1] 0.23
    spine_mark vss $y1
}

# strips to an m2 bus across the device
proc strips_to_bus {dev ks y} {
    foreach k $ks {via [lindex [dict get $dev strips] $k] $y m1 m2}
}

# a row above y that leaves room for its gate buses below it
proc row_above {x y units below {gap 0}} {
    lassign [lindex $units 0] name device params
    set params [dict merge {guard 1 viagt 100 viagb 0 viagl 0 viagr 0} $params]
    lassign [dict get [gen_cell $device $params] fixed] - fy0 - fy1
    mos_row $x [expr {$y + 0.8 + 0.8 * $below - $fy0}] $units $gap
}

proc indices {n} {
    set list {}
    for {set k 0} {$k < $n} {incr k} {lappend list $k}
    return $list
}

proc below_y {row k} {
    expr {[lindex [row_span $row] 1] - 0.7 - 0.8 * $k}
}

# diode: a strip joined to the nearest gate pad below the strips
proc strip_to_gate {dev k} {
    set xs [lindex [dict get $dev strips] $k]
    set best {}
    foreach {xg yg} [dict get $dev pads] {
        if {$best eq {} || abs($xg - $xs) < abs([lindex $best 0] - $xs)} {set best [list $xg $yg]}
    }
    lassign $best xg yg
    paint_box m1 [expr {min($xs - 0.115, $xg - 0.145)}] [expr {$yg - 0.115}] \
        [expr {max($xs + 0.115, $xg + 0.145)}] [dict get $dev sy0]
}

# a ring that is not on vss: its top bar joined on m1 and bussed from its right end
proc ring_to_bus {placed net} {
    lassign [row_span $placed] x0 y0 x1 y1
    wire m1 [list $x0 $y1 $x1 $y1] 0.23
    via [expr {$x1 - 0.3}] $y1 m1 m2
    bus $net $y1 [expr {$x1 - 0.3}]
}

# strips of one unit by net; the unit's mirror image swaps its outer strips
proc unit_strips {dev nets y_of {mirror 0}} {
    if {$mirror} {set nets [lreverse $nets]}
    set k -1
    foreach net $nets {
        incr k
        if {$net eq "ring"} {
            strip_to_ring $dev $k
        } elseif {$net eq "gate"} {
            strip_to_gate $dev $k
        } elseif {$net ne "-"} {
            strips_to_bus $dev [list $k] [dict get $y_of $net]
        }
    }
}

proc gate_to_bus {dev y} {
    lassign [mos_gate $dev] xg yg
    drop $xg $yg $y
}

proc in_row_buses {dev nets first pitch} {
    set y_of {}
    set y [expr {[dict get $dev sy0] + $first}]
    foreach net $nets {
        dict set y_of $net $y
        set y [expr {$y + $pitch}]
    }
    return $y_of
}

proc draw_ota_buf {} {
    cellname create ota_buf
    load ota_buf
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set x [spine_setup {vdd in out ib pb tail a b vcas x1 x2 cz} 0.5]
    set y 0.0

    # bias mirror M0 M1 between dummies, cascode bias M8, zero resistor M18
    set unit {w 2 l 2 nf 1 topc 0 botc 1}
    set units [list [list d0l $nfet $unit] [list m0 $nfet $unit] [list m1 $nfet $unit] [list d0r $nfet $unit] \
        [list m8 $nfet {w 2 l 1 nf 1 topc 0 botc 1}] [list m18 $nfet {w 2 l 0.5 nf 1 topc 0 botc 1}]]
    set row [row_above $x $y $units 3]
    lassign [row_span $row] rx0 ry0 rx1 ry1
    foreach name {d0l d0r} {mos_dummy [dict get $row $name]}
    set y_of [in_row_buses [dict get $row m0] {pb x2 cz} 0.4 0.6]
    unit_strips [dict get $row m0] {gate ring} $y_of
    unit_strips [dict get $row m1] {pb ring} $y_of
    unit_strips [dict get $row m8] {gate ring} $y_of
    unit_strips [dict get $row m18] {x2 cz} $y_of
    foreach name {m0 m1 m8 m18} k {0 0 1 2} {gate_to_bus [dict get $row $name] [below_y $row $k]}
    foreach net {ib vcas vdd} k {0 1 2} {bus $net [below_y $row $k] $rx1}
    dict for {net yb} $y_of {bus $net $yb $rx1}
    ring_to_vss $row
    set y $ry1

    # cascodes M11 M12 and mirror M13 M14, common centroid
    set unit {w 5 l 1 nf 1 topc 0 botc 1}
    set names {d2l m13a m14a m11a m12a m12b m11b m14b m13b d2r}
    set row [row_above $x $y [lmap name $names {list $name $nlvt $unit}] 2]
    lassign [row_span $row] rx0 ry0 rx1 ry1
    foreach name {d2l d2r} {mos_dummy [dict get $row $name]}
    set y_of [in_row_buses [dict get $row m13a] {a b x1 x2} 0.6 0.8]
    foreach {name nets gate} {m13 {a ring} 0 m14 {b ring} 0 m11 {x1 a} 1 m12 {x2 b} 1} {
        unit_strips [dict get $row ${name}a] $nets $y_of 0
        unit_strips [dict get $row ${name}b] $nets $y_of 1
        foreach half {a b} {gate_to_bus [dict get $row $name$half] [below_y $row $gate]}
    }
    foreach net {x1 vcas} k {0 1} {bus $net [below_y $row $k] $rx1}
    dict for {net yb} $y_of {bus $net $yb $rx1}
    ring_to_vss $row
    set y $ry1

    # output sink M15
    set row [row_above $x $y [list [list m15 $nlvt {w 10 l 0.5 nf 20 topc 0 botc 1}]] 1]
    lassign [row_span $row] rx0 ry0 rx1 ry1
    set dev [dict get $row m15]
    set nets [lrepeat 10 ring out]
    lappend nets ring
    set y_of [in_row_buses $dev {out} 1.0 0.8]
    unit_strips $dev $nets $y_of
    gate_to_bus $dev [below_y $row 0]
    bus x2 [below_y $row 0] $rx1
    bus out [dict get $y_of out] $rx1
    ring_to_vss $row
    set y $ry1

    # current sources on pb around the diode M2
    set unit {w 4 l 1 nf 1 topc 0 botc 1}
    set order {d4l m7 m16 m17 m3 m9 m2 m10 m4 m19 m20 d4r}
    set row [row_above $x $y [lmap name $order {list $name $pfet $unit}] 1]
    lassign [row_span $row] rx0 ry0 rx1 ry1
    foreach name {d4l d4r} {mos_dummy [dict get $row $name]}
    set y_of [in_row_buses [dict get $row m2] {vcas out tail x1 x2} 0.4 0.75]
    set right 0
    foreach {name drain} {m7 vcas m16 out m17 out m3 tail m9 x1 m2 gate m10 x2 m4 tail m19 out m20 out} {
        set dev [dict get $row $name]
        unit_strips $dev [list $drain ring] $y_of $right
        gate_to_bus $dev [below_y $row 0]
        if {$name eq "m2"} {set right 1}
    }
    bus pb [below_y $row 0] $rx1
    dict for {net yb} $y_of {bus $net $yb $rx1}
    ring_to_bus $row vdd
    set y $ry1

    # input pair M5 (out) and M6 (in) in their own well on tail, ABBA twice
    set unit {w 5 l 1 nf 2 topc 0 botc 1}
    set dummy {w 5 l 1 nf 1 topc 0 botc 1}
    set units [list [list d5l $plvt $dummy]]
    foreach name {m5a m6a m6b m5b m5c m6c m6d m5d} {lappend units [list $name $plvt $unit]}
    lappend units [list d5r $plvt $dummy]
    set row [row_above $x $y $units 2]
    lassign [row_span $row] rx0 ry0 rx1 ry1
    foreach name {d5l d5r} {mos_dummy [dict get $row $name]}
    set y_of [in_row_buses [dict get $row m5a] {a b} 1.8 0.8]
    foreach name {m5a m5b m5c m5d m6a m6b m6c m6d} {
        set dev [dict get $row $name]
        set side [string index $name 1]
        unit_strips $dev [list ring [dict get {5 a 6 b} $side] ring] $y_of
        gate_to_bus $dev [below_y $row [dict get {5 0 6 1} $side]]
    }
    foreach net {out in} k {0 1} {bus $net [below_y $row $k] $rx1}
    dict for {net yb} $y_of {bus $net $yb $rx1}
    ring_to_bus $row tail
    set y $ry1

    # miller capacitor C1, top plate on cz, bottom plate on out
    set params {w 20 l 20}
    lassign [dict get [gen_cell sky130_fd_pr__cap_mim_m3_1 $params] m3] bx0 by0 bx1 by1
    set y_out [expr {$y + 1.0}]
    set cap [mim c1 [expr {$x - $bx0}] [expr {$y + 2.8 - $by0}] $params]
    lassign [dict get $cap bottom_box] px0 py0 px1 py1
    wire m3 [list [expr {$px0 + 1.0}] $py0 [expr {$px0 + 1.0}] $y_out]
    via [expr {$px0 + 1.0}] $y_out m3 m2
    bus out $y_out [expr {$px0 + 1.0}]
    lassign [dict get $cap top] xt yt
    set y_cz [expr {$py1 + 1.8}]
    wire m4 [list $xt $yt $xt $y_cz]
    via $xt $y_cz m4 m2
    bus cz $y_cz $xt

    set order {vdd vss in out ib}
    return [label_ports $order]
}

# m1 up or down from an end to a track, m2 along it
proc jump {x0 x1 y_end y_track} {
    foreach xs [list $x0 $x1] {
        wire m1 [list $xs $y_end $xs $y_track]
        via $xs $y_track m1 m2
    }
    wire m2 [list $x0 $y_track $x1 $y_track]
}

# divider: xrdiv1 (a) and xrdiv2 (b) as n series stripes each (n even), interleaved abba, dummies at both ends
proc divider_array {x y_ring length n} {
    set po sky130_fd_pr__res_high_po_0p35
    set last [expr {2 * $n + 1}]
    set params [list guard 1 viagl 100 viagr 100 l $length nx [expr {$last + 1}]]
    lassign [dict get [gen_cell $po [dict merge {guard 1 viagt 0 viagb 0 viagl 0 viagr 0} $params]] fixed] \
        fx0 fy0 fx1 fy1
    set dev [res rdiv $po [expr {$x - $fx0}] [expr {$y_ring - $fy0}] $params]
    lassign [dict get $dev ring] gx0 gy0 gx1 gy1
    set ends [dict get $dev ends]
    set y_top [expr {$gy1 + 0.7}]
    set y_bottom [expr {$gy0 - 0.7}]

    # dummies to the ring
    foreach k [list 0 $last] xg [list $gx0 $gx1] {
        lassign [lindex $ends $k] xs yt - yb
        foreach ye [list $yt $yb] {wire m1 [list $xg $ye $xs $ye] 0.23}
    }

    # chains: links alternate top and bottom, a's jumps at the top, b's at the bottom
    set stripes {a {} b {}}
    for {set k 0} {$k < 2 * $n} {incr k} {
        dict lappend stripes [expr {$k % 4 in {0 3} ? "a" : "b"}] [expr {$k + 1}]
    }
    dict for {side list} $stripes {
        for {set k 0} {$k < $n - 1} {incr k} {
            lassign [lindex $ends [lindex $list $k]] x0 yt0 - yb0
            lassign [lindex $ends [lindex $list [expr {$k + 1}]]] x1 yt1 - yb1
            set top [expr {$k % 2 == 0}]
            set y_end [expr {$top ? $yt0 : $yb0}]
            if {[lindex $list [expr {$k + 1}]] - [lindex $list $k] == 1} {
                wire m1 [list $x0 $y_end $x1 $y_end] 0.23
            } else {
                jump $x0 $x1 $y_end [expr {$top ? $y_top : $y_bottom}]
            }
        }
    }

    # free ends, all at the bottom: held and zb on the left, mid joined on the right
    set terminals {}
    foreach k [list 1 2 [expr {$last - 2}]] net {held zb mid} {
        lassign [lindex $ends $k] xs - - yb
        lappend terminals $net $xs $yb
    }
    lassign [lindex $ends [expr {$last - 2}]] x0 - - yb
    lassign [lindex $ends [expr {$last - 1}]] x1
    wire m1 [list $x0 $yb $x1 $yb] 0.23
    return [dict create ring [list $gx0 $gy0 $gx1 $gy1] terminals $terminals]
}

proc draw_passives {} {
    cellname create ook_passives
    load ook_passives
    set nfet sky130_fd_pr__nfet_01v8
    set po sky130_fd_pr__res_high_po_0p35
    set x [spine_setup {held mid zb clr bleed_on tap_hi tap_lo bleed_mid hold_bleed zb_dec} 0.5]
    set y 0.0

    # switches, one to a row
    foreach {name params drain gate source} {
        mclr {w 1 l 0.15} held clr zb
        mclrm {w 1 l 0.5} mid clr zb
        mmidf {w 1 l 0.15} mid bleed_on bleed_mid
        mbleed {w 2 l 0.15} hold_bleed bleed_on zb
    } {
        set row [row_above $x $y [list [list $name $nfet [dict merge {nf 1 topc 0 botc 1} $params]]] 1]
        lassign [row_span $row] rx0 ry0 rx1 ry1
        set dev [dict get $row $name]
        set y_of [in_row_buses $dev [list $drain $source] 0.25 0.5]
        unit_strips $dev [list $drain $source] $y_of
        gate_to_bus $dev [below_y $row 0]
        bus $gate [below_y $row 0] $rx1
        dict for {net yb} $y_of {bus $net $yb $rx1}
        ring_to_vss $row
        set y $ry1
    }

    # resistors on one baseline: the divider, then the single stripes
    set below {held zb mid zb_dec tap_lo bleed_mid hold_bleed}
    set above {zb tap_hi tap_lo held bleed_mid}
    set y_ring [expr {$y + 1.5 + 0.8 * [llength $below]}]
    set y_below {}
    foreach net $below k [indices [llength $below]] {dict set y_below $net [expr {$y_ring - 1.5 - 0.8 * $k}]}
    set divider [divider_array $x $y_ring [expr {622.0 / 20}] 20]
    lassign [dict get $divider ring] gx0 gy0 gx1 gy1
    set rings [list [dict get $divider ring]]
    set xr [expr {$gx1 + 1.5}]
    set ytop $gy1
    set ends {}
    foreach {name length top bottom} {
        rzb 1.5 zb zb_dec
        rlad1 20.4 tap_hi tap_lo
        rlad2 2.6 tap_lo zb
        rbleed1 2.265 held bleed_mid
        rbleed2 2.035 bleed_mid hold_bleed
    } {
        set params [list guard 1 viagl 100 viagr 100 l $length nx 1]
        lassign [dict get [gen_cell $po [dict merge {guard 1 viagt 0 viagb 0 viagl 0 viagr 0} $params]] fixed] \
            fx0 fy0 fx1 fy1
        set dev [res $name $po [expr {$xr - $fx0}] [expr {$y_ring - $fy0}] $params]
        lappend rings [dict get $dev ring]
        lappend ends [list $top $bottom {*}[lindex [dict get $dev ends] 0]]
        set xr [expr {[lindex [dict get $dev ring] 2] + 1.5}]
        set ytop [expr {max($ytop, [lindex [dict get $dev ring] 3])}]
    }
    set xend [expr {$xr - 1.5}]
    set y_above {}
    foreach net $above k [indices [llength $above]] {dict set y_above $net [expr {$ytop + 1.5 + 0.8 * $k}]}
    foreach end $ends {
        lassign $end top bottom xt yt xb yb
        drop $xt $yt [dict get $y_above $top]
        drop $xb $yb [dict get $y_below $bottom]
    }
    foreach {net xs yb} [dict get $divider terminals] {drop $xs $yb [dict get $y_below $net]}
    dict for {net yb} $y_below {bus $net $yb $xend}
    dict for {net yb} $y_above {bus $net $yb $xend}

    # rings on vss through their left bars
    set y_vss [expr {$y_ring + 3.4}]
    foreach ring $rings {via [lindex $ring 0] $y_vss m1 m2}
    bus vss $y_vss $xend
    set y [expr {$ytop + 1.5 + 0.8 * [llength $above]}]

    # capacitors, bottom plates on vss; hold and mid side by side, the zb decoupling above them
    set x_cap [expr {$x + 1.0}]
    foreach group {{chold 31.6 held cmid 22.4 mid} {czb 56 zb_dec}} {
        set y_vss [expr {$y + 1.0}]
        set y_cap [expr {$y + 2.8}]
        set xc $x_cap
        set tops {}
        set ycap_top 0
        foreach {name size net} $group {
            set params [list w $size l $size]
            lassign [dict get [gen_cell sky130_fd_pr__cap_mim_m3_1 $params] m3] bx0 by0 bx1 by1
            set cap [mim $name [expr {$xc - $bx0}] [expr {$y_cap - $by0}] $params]
            lassign [dict get $cap bottom_box] px0 py0 px1 py1
            wire m3 [list [expr {$px0 + 1.0}] $py0 [expr {$px0 + 1.0}] $y_vss]
            via [expr {$px0 + 1.0}] $y_vss m3 m2
            lappend tops $net [dict get $cap top]
            set ycap_top [expr {max($ycap_top, $py1)}]
            set xc [expr {$px1 + 2.0}]
        }
        bus vss $y_vss [expr {$xc - 1.0}]
        set ybus [expr {$ycap_top + 1.8}]
        foreach {net point} $tops {
            lassign $point xt yt
            wire m4 [list $xt $yt $xt $ybus]
            via $xt $ybus m4 m2
            bus $net $ybus $xt
            set ybus [expr {$ybus + 0.8}]
        }
        set y [expr {$ybus - 0.8}]
    }

    set order {vss held mid zb clr bleed_on tap_hi tap_lo}
    return [label_ports $order]
}

# hold ota: logic and narrow devices in rows wired from below, then the stages and their capacitors

# narrow units of one width
proc narrow {device w spec} {
    lmap {name l nets gate} $spec {list $name $device [list w $w l $l nf 1 topc 1 botc 0] $nets $gate down}
}

proc draw_ota_hold {} {
    global nfet lvt pfet row_right
    set plvt sky130_fd_pr__pfet_01v8_lvt
    cellname create ota_hold
    load ota_hold
    set order {vdd vss det held clr fast gate ib bleed}
    # the logic nets keep to the left; the fold and output nets sit between bias tracks, each side of the
    # fold mirrored, because a femtofarad from en or enb onto one fold node moves g by millivolts at nA
    set inner {pfon pnor pfonb tg clrb mid_nand pu pn zsel osel hsel dsel en enb chgb tailoff fon - nref vboost vslow t1 t2 t3 tailsw parkn
        park pfdrain fat fn p ff1 ff2 fd s67 dump - vcas d1 f1 s16 s17 f2 d2 nsink - m1 o g - tail dg}
    set x [spine_setup [concat [lrange $order 2 end] vdd $inner] 0.5]
    set row_right $x
    set y 0.0

    # fold switches, output gate, logic
    set y [device_row $x $y vss [narrow $nfet 0.5 {m1 8 {nref vss} ib m12 0.15 {d1 f1} en m13 0.15 {d2 f2} en
        m14 0.15 {d1 dump} enb m15 0.15 {d2 dump} enb m72 0.15 {g o} en}]]
    set y [device_row $x $y vdd [narrow $pfet 0.42 {m7 10 {tail t1} nref m49 10 {t1 t2} nref m56 10 {t2 t3} nref
        m57 10 {t3 vdd} nref m26 2 {held vdd} g m105 4 {tg vdd} pfonb}]]
    set y [device_row $x $y vss [narrow $nfet 0.5 {m29 0.15 {g park} clr m39 0.15 {clrb vss} clr
        m43 0.15 {enb mid_nand} gate m106 0.15 {enb mid_nand} chgb m44 0.15 {mid_nand vss} clrb m47 0.15 {en vss} enb
        m50 0.15 {pfon vss} fast m51 0.15 {pfon vss} clr}]]

    # nref mirror M3 M2 M5 between dummies
    set dummy {w 1 l 1 nf 1 topc 1 botc 0}
    set units [list [list m2_dl $pfet $dummy dummy {}]]
    lappend units {*}[narrow $pfet 1 {m3 1 {vcas vdd} nref m2 1 {nref vdd} nref m5 1 {nsink vdd} nref}]
    lappend units [list m2_dr $pfet $dummy dummy {}]
    lappend units {*}[narrow $pfet 1 {m66 0.15 {vcas vboost} tg m36 0.25 {p vdd} p m38 0.15 {p vdd} clrb}]
    set y [device_row $x $y vdd $units]

    # slow fold sinks, the stacks M16 M54 (a) and M17 M55 (b) between dummies
    set dummy {w 0.42 l 10 nf 1 topc 1 botc 0}
    set units [list [list m16_dl $nfet $dummy dummy {}]]
    lappend units {*}[narrow $nfet 0.42 {m16 10 {f1 s16} nsink m17 10 {f2 s17} nsink m55 10 {s17 vss} nsink
        m54 10 {s16 vss} nsink}]
    lappend units [list m16_dr $nfet $dummy dummy {}]
    set y [device_row $x $y vss $units]
    set y [device_row $x $y vdd [narrow $pfet 1 {m40 0.15 {clrb vdd} clr m42 0.15 {fon vdd} tg
        m45 0.15 {pu vdd} gate m107 0.15 {enb pu} chgb m46 0.15 {enb vdd} clrb m48 0.15 {en vdd} enb
        m52 0.15 {pfon pnor} fast m53 0.15 {pnor vdd} clr}]]
    set y [device_row $x $y vss [narrow $nfet 0.42 {m67 10 {dump s67} nsink m68 10 {s67 vss} nsink
        m4 4 {vcas vss} vcas m41 4 {fon vss} tg m92 1 {bleed vss} tailoff}]]
    set units [narrow $pfet 1 {m91 0.15 {tailoff vdd} fon m95 0.15 {chgb vdd} bleed m103 0.15 {pfonb vdd} pfon}]
    lappend units {*}[narrow $pfet 0.5 {m73 0.15 {g o} enb}]
    set y [device_row $x $y vdd $units 1.8]
    set y [device_row $x $y vss [narrow $nfet 0.5 {m90 0.15 {tailoff vss} fon m94 0.15 {chgb vss} bleed
        m102 0.15 {pfonb vss} pfon m104 0.15 {tg vss} pfonb}]]
    set units [narrow $nfet 1 {m6 1 {nsink vss} nsink m63 0.15 {vcas vslow} tg m79 0.15 {park parkn} clr}]
    lappend units {*}[narrow $nfet 0.8 {m78 1 {parkn vss} nsink}]
    set y [device_row $x $y vss $units 0.6]

    # fast fold switches, chargers and fast tail switch
    set y [device_row $x $y vss [list [list m20 $nfet {w 4 l 0.15 nf 1 topc 0} {ff1 f1} fon] \
        [list m21 $nfet {w 4 l 0.15 nf 1 topc 0} {ff2 f2} fon] [list m70 $nfet {w 4 l 0.15 nf 1 topc 0} {fd dump} fon]]]
    set y [device_row $x $y vdd [list [list m37 $pfet {w 8 l 0.25 nf 3} {vdd held vdd held} p] \
        [list m8 $pfet {w 4 l 0.15 nf 1 topc 0} {tailsw vdd} tg] [list m27 $pfet {w 4 l 0.5 nf 1 topc 0} {held pfdrain} chgb] \
        [list m93 $pfet {w 4 l 0.15 nf 1 topc 0} {bleed vdd} tailoff]] 1.8]

    # fast fold sinks M18 (a) and M19 (b)
    set y [device_row $x $y vss [matched m18 $nfet {w 4.5 l 1 nf 7 topc 0} {w 4.5 l 1 nf 1 topc 0} abba \
        [strip_nets {vss ff1} 7] nsink [strip_nets {vss ff2} 7] nsink]]
    set y [device_row $x $y vdd [list [list m65 $pfet {w 9 l 1 nf 1 topc 0} {vboost vdd} nref] \
        [list m28 $pfet {w 9 l 0.5 nf 3 topc 0} {vdd pfdrain vdd pfdrain} g] \
        [list m77 $pfet {w 9 l 0.5 nf 2 topc 0} {park vdd park} park 1] \
        [list m30 $pfet {w 6.4 l 1 nf 2 topc 0} {vdd fat vdd} nref] \
        [list m35 $pfet {w 8 l 1 nf 4 topc 0} {vdd p vdd p vdd} nref]] 1.8]

    # dump sink M69 and fold cascodes M22 (a) and M23 (b)
    set units [list [list m69 $nfet {w 10 l 1 nf 14 topc 0} [strip_nets {vss fd} 14] nsink]]
    lappend units {*}[matched m22 $nfet {w 10 l 1 nf 1 topc 0} {w 10 l 1 nf 1 topc 0} abba {m1 f1} vcas {o f2} vcas]
    set y [device_row $x $y vss $units]

    # fast tail M9 and top mirror M24 M25
    set w10 {w 10 l 1 nf 1 topc 0}
    set y [device_row $x $y vdd [list [list m9 $pfet {w 10 l 1 nf 21 topc 0} [strip_nets {tailsw tail} 21] nref] \
        [list m24_dl $pfet $w10 dummy {}] [list m24 $pfet $w10 {m1 vdd} m1 1] [list m25 $pfet $w10 {o vdd} m1] \
        [list m24_dr $pfet $w10 dummy {}]]]
    set y [device_row $x $y vss [list [list m71 $nfet {w 7 l 1 nf 2 topc 0} {dump vdd dump} vcas] \
        [list m64 $nfet {w 8 l 1 nf 1 topc 0} {vslow vss} vcas] [list m0 $nfet {w 2 l 2 nf 1 topc 0} {ib vss} ib 1]] 0.6]

    # input switches for M11 with their select logic in two rows next to the pair, to keep dg and the selects short
    set units [narrow $pfet 1 {m110 0.15 {pn vdd} gate m111 0.15 {zsel pn} bleed m114 0.15 {osel vdd} zsel}]
    lappend units {*}[narrow $pfet 0.42 {m118 0.5 {dsel vdd} zsel m120 0.5 {hsel vdd} osel}]
    set y [device_row $x $y vdd $units 1.8]
    set y [device_row $x $y vss [narrow $nfet 0.5 {m108 0.15 {zsel vss} gate m109 0.15 {zsel vss} bleed
        m113 0.15 {osel vss} zsel m117 0.15 {dsel vss} zsel m119 0.15 {hsel vss} osel m115 0.15 {dg det} dsel
        m116 0.15 {dg held} hsel}]]

    # first stage pair M10 (a) and M11 (b) in their own well on tail
    set y [device_row $x $y tail [matched m10 $plvt {w 4 l 2 nf 1 topc 0} {w 4 l 2 nf 1 topc 0} ab \
        {tail d1} held {tail d2} dg]]

    # attack mirror: M33 between the halves of M34
    set w5 {w 5 l 0.5 nf 1 topc 0}
    set half {w 5 l 0.5 nf 2 topc 0}
    set y [device_row $x $y vss [list [list m33_dl $lvt $w5 dummy {}] [list m34a $lvt $half {vss p vss} fn] \
        [list m33 $lvt $w5 {fn vss} fn 1] [list m34b $lvt $half {vss p vss} fn] [list m33_dr $lvt $w5 dummy {}]]]

    # attack pair M31 (a) and M32 (b) in their own well on fat
    set y [device_row $x $y fat [matched m31 $plvt {w 10 l 0.5 nf 2 topc 0} {w 10 l 0.5 nf 1 topc 0} abba \
        {fat vss fat} det {fat fn fat} held]]

    cap_row [expr {$x + 1.0}] $y {{c2 5 5 fon vss} {c3 7 7 tailoff vss} {c4 5 5 tg vss} {c1 15.8 15.8 g held}}
    return [label_ports $order]
}

# core: the sub-blocks in a row, tops aligned, joined on channel tracks above them

# port order of a subckt, continuation lines joined
proc subckt_ports {path cell} {
    set f [open $path]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    regexp -line "^\\.subckt $cell (.*)\$" $text - ports
    return $ports
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set bbox [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $bbox
}

# blocks are {cell ports renames} from left to right, where ports is the dict that the block's draw proc returns
# and renames maps a block port to its net in the core where the names differ. A net gets a channel track when
# it is a port of the core or joins two blocks; each block's track is carried straight up to it.
proc draw_core {blocks order} {
    set gap 3.0
    set top 0
    foreach block $blocks {
        set cell [lindex $block 0]
        dict set bboxes $cell [cell_bbox $cell]
        set top [expr {max($top, [lindex [dict get $bboxes $cell] 3])}]
    }
    cellname create ook_core
    load ook_core

    # placement
    set x 1.0
    set pins {}
    foreach block $blocks {
        lassign $block cell ports renames
        lassign [dict get $bboxes $cell] bx0 by0 bx1 by1
        set dx [expr {$x - $bx0}]
        set dy [expr {$top - $by1}]
        place_cell $cell $cell $dx $dy
        dict for {port point} $ports {
            set net [expr {[dict exists $renames $port] ? [dict get $renames $port] : $port}]
            lassign $point layer px py
            dict lappend pins $net [list $layer [expr {$px + $dx}] [expr {$py + $dy}]]
        }
        set x [expr {$x + $bx1 - $bx0 + $gap}]
    }

    # channel tracks from the bottom: vss on m1 and vdd on m4, both 2 um wide, then the rest on m4
    set y [expr {$top + 2.0}]
    set labels {}
    foreach net [unique [concat vss vdd $order [dict keys $pins]]] {
        set points [expr {[dict exists $pins $net] ? [dict get $pins $net] : {}}]
        if {$net ni $order && [llength $points] < 2} continue
        set layer [expr {$net eq "vss" ? "m1" : "m4"}]
        set width [expr {$net in {vdd vss} ? 2.0 : 0.4}]
        set y [expr {$y + $width / 2.0}]
        set offsets [expr {$width > 1.0 ? {-0.7 0 0.7} : 0}]
        set xs {}
        foreach point $points {
            lassign $point pin_layer px py
            wire $pin_layer [list $px $py $px $y] [expr {$pin_layer eq "m1" ? 0.6 : {}}]
            if {$pin_layer ne $layer} {
                foreach offset $offsets {via $px [expr {$y + $offset}] $pin_layer $layer}
                # one landing under a row of vias, since single landings leave slots between them
                if {[llength $offsets] > 1} {
                    wire $pin_layer [list $px [expr {$y - 0.7}] $px [expr {$y + 0.7}]] 0.5
                }
            }
            lappend xs $px
        }
        # a port that no block carries yet is a stub at the left edge
        if {$xs eq {}} {set xs 0.5}
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs], $x0 + 1.5)}]
        wire $layer [list $x0 $y $x1 $y] $width
        if {$net in $order} {dict set labels $net [list $layer $x0 $y]}
        set y [expr {$y + $width / 2.0 + 0.6}]
    }

    set index 1
    foreach net $order {
        port_label $net {*}[dict get $labels $net] $index
        incr index
    }
}

set det_ports [draw_det]
set buf_ports [draw_ota_buf]
set passive_ports [draw_passives]
set hold_ports [draw_ota_hold]

draw_core [list [list ota_buf $buf_ports {in rep out zb ib ib_buf}] [list ook_passives $passive_ports {}] \
    [list ota_hold $hold_ports {ib ib_hold bleed bleed_on}] [list ook_det $det_ports {}]] \
    [subckt_ports spice/ook_core.spice ook_core]

set here [pwd]
cd $out_dir
# a second gds write in one session drops the rpm implant of resistor cells that were already written;
# a drc pass over the cell first restores it
foreach cell {ook_det ota_buf ook_passives ota_hold ook_core} {
    load $cell
    select top cell
    drc check
    drc catchup
    gds write $cell.gds
}
cd $here
puts "ook_det ports: $det_ports"
puts "ota_buf ports: $buf_ports"
puts "ook_passives ports: $passive_ports"
puts "ota_hold ports: $hold_ports"
quit -noprompt
