# writes the zero-bus cases of the prbs post script into tests/cases
#
# usage: tclsh tests/make_zb_cases.tcl

source [file join [file dirname [info script]] .. benches lib ook.tcl]
source [file join [file dirname [info script]] case_writer.tcl]
set cases [file join [file dirname [info script]] cases]

# The link decodes every bit, det sits 100 mV above zb during ones, and zb is 0.1 V with a 1 mV bump at 800 ns
# and a 3 mV dip at 900 ns inside the segment, and a 50 mV spike at 300 ns before it.
proc zb_rows {step bump dip} {
    set period [expr {$ook::bit_ns * 1e-9}]
    set start [expr {$ook::carrier_start_s + $ook::preamble_bits * $period}]
    set segment [ook::segment]
    set rows {}
    for {set i 0} {$i <= 1750} {incr i} {
        set t [expr {$i * 1e-9}]
        set bit 0
        set index [expr {int(floor(($t - $start) / $period))}]
        if {$index >= 0 && $index < [llength $segment]} {
            set bit [lindex $segment $index]
        }
        set sampled 0
        set late [expr {int(floor(($t - $start - 4e-9) / $period))}]
        if {$late >= 0 && $late < [llength $segment]} {
            set sampled [lindex $segment $late]
        }
        set zb 0.1
        switch -- $i {
            300 {set zb 0.15}
            800 {set zb [expr {0.1 + $bump}]}
            900 {set zb [expr {0.1 - $dip}]}
        }
        set det [expr {$zb + $bit * $step}]
        lappend rows [format "%.6e %.4f %.6f %.6f" $t [expr {1.8 * $sampled}] $det $zb]
    }
    return $rows
}

set header "time v(data) v(xrx.xafe.det) v(xrx.xafe.zb)"
write_case [file join $cases zb_bump_dip.txt] $header [zb_rows 0.1 1e-3 3e-3]

# the same bus with the dip and the bump swapped in size
write_case [file join $cases zb_dip_bump.txt] $header [zb_rows 0.1 3e-3 1e-3]

# a detector with no step above zb
write_case [file join $cases zb_no_step.txt] $header [zb_rows 0.0 1e-3 3e-3]

# the bus column missing
write_case [file join $cases zb_no_column.txt] "time v(data) v(xrx.xafe.det)" \
    [lmap row [zb_rows 0.1 1e-3 3e-3] {lrange $row 0 2}]
