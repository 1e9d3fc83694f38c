# writes the waveform cases of the acquire and drop tests into tests/cases
#
# usage: tclsh tests/make_hold_cases.tcl

source [file join [file dirname [info script]] .. benches lib ook.tcl]
set cases [file join [file dirname [info script]] cases]

# level of a piecewise-constant signal at t: changes is a list of {time level}
proc level_at {changes t} {
    set level 0.0
    foreach {time value} $changes {
        if {$t >= $time} {
            set level $value
        }
    }
    return $level
}

# data edges for a bit pattern from start_s, delayed by 4 ns
proc data_changes {bits start_s vdd} {
    set period [expr {$ook::bit_ns * 1e-9}]
    set changes [list 0.0 0.0]
    set t [expr {$start_s + 4e-9}]
    foreach bit $bits {
        lappend changes $t [expr {$bit * $vdd}]
        set t [expr {$t + $period}]
    }
    return $changes
}

# table with rows at each change only, 0.2 ns edges
proc write_table {path end_s columns} {
    set times [list 0.0 $end_s]
    dict for {name changes} $columns {
        foreach {time value} $changes {
            if {$time > 0} {
                lappend times [expr {$time - 0.1e-9}] [expr {$time + 0.1e-9}]
            }
        }
    }
    set handle [open $path w]
    puts $handle "time [dict keys $columns]"
    foreach t [lsort -real -unique $times] {
        set row [format %.6e $t]
        dict for {name changes} $columns {
            append row " " [format %.4f [level_at $changes $t]]
        }
        puts $handle $row
    }
    close $handle
}

set vdd 1.8
set period [expr {$ook::bit_ns * 1e-9}]
set pattern [ook::acquire_pattern]
set end_s [expr {$ook::carrier_start_s + [llength $pattern] * $period}]

# one step to 20 dB at 400 ns, a perfect link; the second case hunts 0, 1, 2, 1 and steps inside the segment,
# and its data is the segment inverted
write_table [file join $cases hold_acquire_good.txt] $end_s [dict create \
    v(data) [data_changes $pattern $ook::carrier_start_s $vdd] \
    v(gain1) [list 0.0 0.0] \
    v(gain0) [list 0.0 0.0 400e-9 $vdd]]
set inverted {}
foreach bit $pattern {
    lappend inverted [expr {1 - $bit}]
}
write_table [file join $cases hold_acquire_hunt.txt] $end_s [dict create \
    v(data) [data_changes $inverted $ook::carrier_start_s $vdd] \
    v(gain1) [list 0.0 0.0 500e-9 $vdd 2.0e-6 0.0] \
    v(gain0) [list 0.0 0.0 400e-9 $vdd 500e-9 0.0 2.0e-6 $vdd]]

# drop: the data after the drop is wrong for its first 12 bits, then right; the second case is right from the
# drop, with one wrong bit 30 bits later
set drop_s [expr {$ook::carrier_start_s + $ook::drop_bits * $period}]
set pattern [ook::drop_pattern]
set end_s [expr {$ook::carrier_start_s + [llength $pattern] * $period}]
set late $pattern
for {set i 0} {$i < 12} {incr i} {
    set index [expr {$ook::drop_bits + $i}]
    lset late $index [expr {1 - [lindex $late $index]}]
}
set one_error $pattern
set index [expr {$ook::drop_bits + 30}]
lset one_error $index [expr {1 - [lindex $one_error $index]}]
foreach {name bits} [list hold_drop_late.txt $late hold_drop_error.txt $one_error] {
    write_table [file join $cases $name] $end_s [dict create \
        v(data) [data_changes $bits $ook::carrier_start_s $vdd] \
        v(gain1) [list 0.0 $vdd] \
        v(gain0) [list 0.0 0.0]]
}
