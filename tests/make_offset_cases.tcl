# writes the waveform cases of the offset and window-trip tests into tests/cases
#
# usage: tclsh tests/make_offset_cases.tcl

set cases [file join [file dirname [info script]] cases]

proc ramp {t t0 t1 v0 v1} {
    if {$t <= $t0} {
        return $v0
    }
    if {$t >= $t1} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# det steps from 0.1 to 0.2 V at 200 ns and falls linearly back over 3.2 to 3.6 us; mid_one is mid during the
# burst, mid_drift its change over 2.9 to 3.2 us, zero_shift the zero level's move after the burst; held ramps
# by held_slope (V/s) from 2.9 us, and glitch puts a 10 ns data pulse at 4.2 us, in the idle watch after the burst
proc write_offset_case {path mid_one mid_drift zero_shift {data_falls 1} {held_slope 0.0} {glitch 0}} {
    set vdd 1.8
    set handle [open $path w]
    puts $handle "time v(data) v(xafe.det) v(xafe.zb) v(xafe.mid) v(xafe.held)"
    for {set i 0} {$i <= 1190} {incr i} {
        set t [expr {$i * 4e-9}]
        set zero [expr {$t < 3.5e-6 ? 0.1 : 0.1 + $zero_shift}]
        if {$t < 200e-9} {
            set det $zero
        } elseif {$t < 3.2e-6} {
            set det 0.2
        } else {
            set det [ramp $t 3.2e-6 3.6e-6 0.2 $zero]
        }
        if {$t < 200e-9} {
            set mid 0.1
        } elseif {$t < 2.9e-6} {
            set mid $mid_one
        } else {
            set mid [ramp $t 2.9e-6 3.2e-6 $mid_one [expr {$mid_one + $mid_drift}]]
        }
        # data crosses half the supply exactly where det meets mid
        set data [expr {$t < 200e-9 ? 0.0 : $vdd * min(1.0, max(0.0, 0.5 + ($det - $mid) / 0.002))}]
        if {!$data_falls && $t >= 200e-9} {
            set data $vdd
        }
        if {$glitch && $t >= 4.2e-6 && $t < 4.21e-6} {
            set data $vdd
        }
        set held [expr {0.22 + $held_slope * max(0.0, $t - 2.9e-6)}]
        puts $handle [format "%.6e %.4f %.6f %.6f %.6f %.6f" $t $data $det 0.1 $mid $held]
    }
    close $handle
}

# held ramps from zb at 0.1 V to 0.5 V over 0.6 to 1.6 us, through taps at 30 and 280 mV above zb; with
# below_set 0, below is already clear where the ramp starts
proc write_window_case {path {below_set 1}} {
    set vdd 1.8
    set handle [open $path w]
    puts $handle "time v(above) v(below) v(xafe.zb) v(xafe.held)"
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 4e-9}]
        set held [ramp $t 0.6e-6 1.6e-6 0.1 0.5]
        set above [expr {$held - 0.1 > 0.28 ? $vdd : 0.0}]
        set below [expr {$below_set && $held - 0.1 < 0.03 ? $vdd : 0.0}]
        puts $handle [format "%.6e %.4f %.4f %.6f %.6f" $t $above $below 0.1 $held]
    }
    close $handle
}

write_offset_case [file join $cases offset_plus10.txt] 0.16 0.0 0.0
write_offset_case [file join $cases offset_minus10.txt] 0.14 0.0 0.0
write_offset_case [file join $cases offset_mid_drift.txt] 0.16 0.002 0.0
write_offset_case [file join $cases offset_zero_moved.txt] 0.16 0.0 0.005
write_offset_case [file join $cases offset_no_trip.txt] 0.16 0.0 0.0 0
write_offset_case [file join $cases offset_held_rising.txt] 0.16 0.0 0.0 1 3000.0
write_offset_case [file join $cases offset_held_falling.txt] 0.16 0.0 0.0 1 -1000.0
write_offset_case [file join $cases offset_idle_glitch.txt] 0.16 0.0 0.0 1 0.0 1
write_window_case [file join $cases window_trips.txt]
write_window_case [file join $cases window_below_clear.txt] 0
