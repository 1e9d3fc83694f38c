# writes the waveform cases of the measurement tests into tests/cases
#
# usage: tclsh tests/make_cases.tcl

source [file join [file dirname [info script]] .. benches lib ook.tcl]
source [file join [file dirname [info script]] case_writer.tcl]
set cases [file join [file dirname [info script]] cases]

# data output of a perfect link: the segment after the preamble, delayed by 4 ns, 0.2 ns edges
proc data_rows {bits delay_s vdd} {
    set period [expr {$ook::bit_ns * 1e-9}]
    set start [expr {$ook::carrier_start_s + $ook::preamble_bits * $period + $delay_s}]
    set rows [list [format "%.6e %.4f" 0.0 0.0]]
    set level 0
    set t $start
    foreach bit $bits {
        if {$bit != $level} {
            lappend rows [format "%.6e %.4f" $t [expr {$level * $vdd}]]
            lappend rows [format "%.6e %.4f" [expr {$t + 0.2e-9}] [expr {$bit * $vdd}]]
            set level $bit
        }
        set t [expr {$t + $period}]
    }
    lappend rows [format "%.6e %.4f" [expr {$t + $period}] [expr {$level * $vdd}]]
    return $rows
}

set segment [ook::segment]
write_case [file join $cases data_good.txt] "time v(data)" [data_rows $segment 4e-9 1.8]

# the same link with every bit one bit late
write_case [file join $cases data_late.txt] "time v(data)" [data_rows [concat 0 [lrange $segment 0 end-1]] 4e-9 1.8]

# a detector falling from a 100 mV step above 0.1 V with an 8 ns time constant from 10 ns
set rows {}
for {set i 0} {$i <= 400} {incr i} {
    set t [expr {$i * 0.1e-9}]
    set v [expr {$t < 10e-9 ? 0.2 : 0.1 + 0.1 * exp(-($t - 10e-9) / 8e-9)}]
    lappend rows [format "%.6e %.6f" $t $v]
}
write_case [file join $cases fall_8ns.txt] "time v(det)" $rows

# a 100 mV step above 0.1 V with 20 mV peak-to-peak of 480 MHz ripple
set rows {}
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 10e-12}]
    set v [expr {0.2 + 0.01 * sin(2 * 3.141592653589793 * 480e6 * $t)}]
    lappend rows [format "%.6e %.6f" $t $v]
}
write_case [file join $cases ripple_20pct.txt] "time v(det)" $rows

# a perfect link whose det falls from 0.3 V to 0.1 V with an 8 ns time constant once the opening run of seven
# ones ends, with the chain's column names and with the core's
proc link_fall_rows {} {
    set period [expr {$ook::bit_ns * 1e-9}]
    set start [expr {$ook::carrier_start_s + $ook::preamble_bits * $period}]
    set off [expr {$start + 7 * $period}]
    set bits [ook::segment]
    set rows {}
    for {set i 0} {$i <= 1800} {incr i} {
        set t [expr {$i * 1e-9}]
        if {$t >= $off && $t < $off + 100e-9} {
            continue
        }
        lappend rows $t
    }
    for {set i 0} {$i < 2000} {incr i} {
        lappend rows [expr {$off + $i * 0.05e-9}]
    }
    set out {}
    foreach t [lsort -real $rows] {
        set index [expr {int(floor(($t - $start - 4e-9) / $period))}]
        set bit [expr {$index >= 0 && $index < [llength $bits] ? [lindex $bits $index] : 0}]
        set det [expr {$t < $off ? 0.3 : 0.1 + 0.2 * exp(-($t - $off) / 8e-9)}]
        lappend out [format "%.6e %.4f %.6f %.6f" $t [expr {1.8 * $bit}] $det 0.1]
    }
    return $out
}
write_case [file join $cases link_fall_core.txt] "time v(data) v(det) v(zb)" [link_fall_rows]
write_case [file join $cases link_fall_chain.txt] "time v(data) v(xafe.det) v(xafe.zb)" [link_fall_rows]

# the agcstep waveform: data of a perfect link on the segment 32 bits after the step, 4 ns late, and the gain
# bits stepping at the given bit times after the step, {bit code} each, 0.2 ns edges; the run ends end_bits
# after the step
proc agcstep_rows {changes end_bits} {
    set period [expr {$ook::bit_ns * 1e-9}]
    set step [expr {$ook::carrier_start_s + 32 * $period}]
    set segment_start [expr {$step + 32 * $period + 4e-9}]
    set edges {}
    set level 0
    set t $segment_start
    foreach bit [ook::segment] {
        if {$bit != $level} {
            lappend edges [list $t data $bit]
            set level $bit
        }
        set t [expr {$t + $period}]
    }
    foreach change $changes {
        lassign $change bit code
        set t [expr {$step + $bit * $period}]
        lappend edges [list $t gain1 [expr {$code >> 1}]] [list $t gain0 [expr {$code & 1}]]
    }
    set times [list 0.0 [expr {$step + $end_bits * $period}]]
    foreach edge $edges {
        lappend times [lindex $edge 0] [expr {[lindex $edge 0] + 0.2e-9}]
    }
    set rows {}
    foreach t [lsort -real -unique $times] {
        set values {}
        foreach signal {data gain1 gain0} {
            set value 0.0
            foreach edge [lsort -real -index 0 $edges] {
                lassign $edge at name target
                if {$name ne $signal || $at >= $t} {
                    continue
                }
                set value [expr {$t >= $at + 0.2e-9 ? $target : $value + ($target - $value) * ($t - $at) / 0.2e-9}]
            }
            lappend values [format %.4f [expr {1.8 * $value}]]
        }
        lappend rows [format "%.6e %s" $t [join $values " "]]
    }
    return $rows
}
set header "time v(data) v(gain1) v(gain0)"
write_case [file join $cases agcstep_settled.txt] $header [agcstep_rows {{6.3 1} {12.3 2}} 220]
write_case [file join $cases agcstep_return.txt] $header [agcstep_rows {{6.3 1} {12.3 2} {181 1} {187 2}} 220]
write_case [file join $cases agcstep_short.txt] $header [agcstep_rows {{6.3 1} {12.3 2}} 76]
write_case [file join $cases agcstep_long_return.txt] $header \
    [agcstep_rows {{6.3 1} {12.3 2} {444.3 1} {451.3 2}} 800]
set rows {}
foreach row [agcstep_rows {{6.3 1} {12.3 2}} 220] {
    lappend rows [join [lrange $row 0 2] " "]
}
write_case [file join $cases agcstep_no_gain0.txt] "time v(data) v(gain1)" $rows
