# writes the waveform cases of the hold and idle-data tests into tests/cases
#
# usage: tclsh tests/make_hold_error_cases.tcl

source [file join [file dirname [info script]] .. benches lib ook.tcl]
source [file join [file dirname [info script]] case_writer.tcl]
set cases [file join [file dirname [info script]] cases]

# the 1010 preamble on det, 2 ns behind the carrier
proc square_det {t zero one} {
    set period [expr {$ook::bit_ns * 1e-9}]
    set t [expr {$t - 2e-9}]
    if {$t < $ook::carrier_start_s} {
        return $zero
    }
    set bit [expr {int(floor(($t - $ook::carrier_start_s) / $period))}]
    return [expr {$bit % 2 == 0 ? $one : $zero}]
}

# hold bench: zb at 60 mV, a 40 mV preamble on det, fast mode from 225 to 475 ns, held at at_end until fast
# mode ends and then moved by up and down over 480 to 500 ns and 500 to 520 ns
proc write_hold_case {path at_end up down {fast_falls 1}} {
    set vdd 1.8
    set rows {}
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * 1e-9}]
        set fast [expr {$t >= 225e-9 && ($t < 475e-9 || !$fast_falls) ? $vdd : 0.0}]
        set held [expr {$t < 225e-9 ? 0.06 : 0.06 + $at_end}]
        if {$t >= 480e-9 && $t < 500e-9} {
            set held [expr {$held + $up}]
        } elseif {$t >= 500e-9 && $t < 520e-9} {
            set held [expr {$held - $down}]
        }
        lappend rows [format "%.6e %.4f %.4f %.6f %.6f %.6f" $t 0.0 $fast [square_det $t 0.06 0.10] 0.06 $held]
    }
    write_case $path "time v(data) v(fast) v(xafe.det) v(xafe.zb) v(xafe.held)" $rows
}

write_hold_case [file join $cases hold_low_kick_down.txt] 0.038 0.002 0.006
write_hold_case [file join $cases hold_high_kick_up.txt] 0.042 0.006 0.002
write_hold_case [file join $cases hold_fast_stuck.txt] 0.040 0.0 0.0 0

# prbs48 with mid: det steps 40 mV above zb at 60 mV through the segment, fast mode from 225 to 475 ns, mid at
# half the step but for a dip to 45 % at 1.2 us and a peak to 55 % at 1.4 us, data low before the carrier but
# for a 10 ns pulse at 150 ns in the pulse case
proc write_mid_case {path pulse} {
    set vdd 1.8
    set period [expr {$ook::bit_ns * 1e-9}]
    set start [expr {$ook::carrier_start_s + $ook::preamble_bits * $period}]
    set segment [ook::segment]
    set rows {}
    for {set i 0} {$i <= 1800} {incr i} {
        set t [expr {$i * 1e-9}]
        set det 0.06
        if {$t >= $start} {
            set bit [expr {int(floor(($t - $start) / $period))}]
            if {$bit < [llength $segment] && [lindex $segment $bit]} {
                set det 0.10
            }
        }
        set data [expr {$det > 0.08 ? $vdd : 0.0}]
        if {$pulse && $t >= 150e-9 && $t < 160e-9} {
            set data $vdd
        }
        set fast [expr {$t >= 225e-9 && $t < 475e-9 ? $vdd : 0.0}]
        set mid 0.08
        if {abs($t - 1.2e-6) < 0.5e-9} {
            set mid 0.078
        } elseif {abs($t - 1.4e-6) < 0.5e-9} {
            set mid 0.082
        }
        lappend rows [format "%.6e %.4f %.4f %.6f %.6f %.6f" $t $data $fast $det 0.06 $mid]
    }
    write_case $path "time v(data) v(xrx.fast) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.mid)" $rows
}

write_mid_case [file join $cases prbs_mid_clean.txt] 0
write_mid_case [file join $cases prbs_mid_pulse.txt] 1
