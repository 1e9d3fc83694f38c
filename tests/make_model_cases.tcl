# writes the cases of the detector model's fits into tests/cases
#
# usage: tclsh tests/make_model_cases.tcl

source [file join [file dirname [info script]] .. benches lib model.tcl]
source [file join [file dirname [info script]] case_writer.tcl]
set cases [file join [file dirname [info script]] cases]

# follower stack with m = 2.5 and 0.4 V at 10 uA, the follower alone with m = 1.5 and 0.35 V there, and hold on
# a 10 kohm discharge resistor
set ut [model::thermal_voltage 27]
set rows {}
for {set i 0} {$i <= 400} {incr i} {
    set stack [expr {$i * 2e-3}]
    set current [expr {10e-6 * exp(($stack - 0.4) / (2.5 * $ut))}]
    set follower [expr {0.35 + 1.5 * $ut * log($current / 10e-6)}]
    lappend rows [format "%.6e %.6e %.6e %.6e %.6e" [expr {$i * 2e-3}] $current $follower $stack \
        [expr {$current * 10e3}]]
}
write_case [file join $cases model_iv.txt] "v-sweep current follower stack hold" $rows

# the same with a field that is not a number
lset rows 200 [string map {e- x-} [lindex $rows 200]]
write_case [file join $cases model_iv_garbled.txt] "v-sweep current follower stack hold" $rows

# det settled at 0.4 V until 51 ns, then an 8 ns fall toward 0
set rows {}
for {set i 0} {$i <= 1500} {incr i} {
    set t [expr {$i * 0.1e-9}]
    set value 0.4
    if {$t > 51e-9} {
        set value [expr {0.4 * exp(-($t - 51e-9) / 8e-9)}]
    }
    lappend rows [format "%.6e %.6e" $t $value]
}
write_case [file join $cases model_fall_8ns.txt] "time v(out)" $rows

# a fall that stops at a third of its start
set rows {}
for {set i 0} {$i <= 1500} {incr i} {
    set t [expr {$i * 0.1e-9}]
    set value 0.4
    if {$t > 51e-9} {
        set value [expr {0.4 * (1 + 2 * exp(-($t - 51e-9) / 8e-9)) / 3}]
    }
    lappend rows [format "%.6e %.6e" $t $value]
}
write_case [file join $cases model_fall_stuck.txt] "time v(out)" $rows
