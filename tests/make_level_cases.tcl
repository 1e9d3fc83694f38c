# writes the cases of the level record's measurement into tests/cases
#
# usage: tclsh tests/make_level_cases.tcl

source [file join [file dirname [info script]] .. benches lib ook.tcl]
source [file join [file dirname [info script]] case_writer.tcl]
set cases [file join [file dirname [info script]] cases]

# code of each piece, and when each piece's move to it lands after the piece starts
set piece_codes {0 0 1 1 2 2 1 1 0 0}
set move_s 2.2e-6

# the record's data, delayed by 4 ns, with a list of bits to invert and the gain code with extra changes as
# {time code} pairs
proc level_rows {flipped extra_codes} {
    set period [expr {$ook::bit_ns * 1e-9}]
    set delay 4e-9
    set bits [ook::levels_pattern]
    foreach index $flipped {
        lset bits $index [expr {1 - [lindex $bits $index]}]
    }

    # code changes: each piece's move, then the extra ones
    set changes {}
    set index 0
    set code 0
    foreach piece $ook::level_pieces target $::piece_codes {
        set piece_s [expr {$ook::carrier_start_s + $index * $period}]
        if {$target != $code} {
            lappend changes [list [expr {$piece_s + $::move_s}] $target]
            set code $target
        }
        incr index [lindex $piece 1]
    }
    set changes [lsort -real -index 0 [concat $changes $extra_codes]]

    # events of both signals, each written as the level before and after a 0.2 ns edge
    set events {}
    set level 0
    set t [expr {$ook::carrier_start_s + $delay}]
    foreach bit $bits {
        if {$bit != $level} {
            lappend events [list $t data $bit]
            set level $bit
        }
        set t [expr {$t + $period}]
    }
    foreach change $changes {
        lappend events [list [lindex $change 0] code [lindex $change 1]]
    }
    set events [lsort -real -index 0 $events]
    set end [expr {$t + $period}]

    set data 0
    set code 0
    set rows [list [format "%.6e %.3f %.3f %.3f" 0.0 0.0 0.0 0.0]]
    foreach event $events {
        lassign $event t kind value
        lappend rows [format "%.6e %.3f %.3f %.3f" $t [expr {1.8 * $data}] [expr {1.8 * ($code >> 1)}] \
            [expr {1.8 * ($code & 1)}]]
        if {$kind eq "data"} {
            set data $value
        } else {
            set code $value
        }
        lappend rows [format "%.6e %.3f %.3f %.3f" [expr {$t + 0.2e-9}] [expr {1.8 * $data}] \
            [expr {1.8 * ($code >> 1)}] [expr {1.8 * ($code & 1)}]]
    }
    lappend rows [format "%.6e %.3f %.3f %.3f" $end [expr {1.8 * $data}] [expr {1.8 * ($code >> 1)}] \
        [expr {1.8 * ($code & 1)}]]
    return $rows
}

set header "time v(data) v(gain1) v(gain0)"
write_case [file join $cases levels_good.txt] $header [level_rows {} {}]

# five wrong bits in the second piece and three in the eighth, and the other way round
set second [expr {400 + 250}]
set eighth [expr {7 * 400 + 300}]
write_case [file join $cases levels_errors_5_3.txt] $header \
    [level_rows [list $second [incr second] [incr second] [incr second] [incr second] $eighth [incr eighth] \
        [incr eighth]] {}]
set second [expr {400 + 250}]
set eighth [expr {7 * 400 + 300}]
write_case [file join $cases levels_errors_3_5.txt] $header \
    [level_rows [list $second [incr second] [incr second] $eighth [incr eighth] [incr eighth] [incr eighth] \
        [incr eighth]] {}]

# a hunt in the fourth piece (code 1): a step to 2 and back, then another
set period [expr {$ook::bit_ns * 1e-9}]
set fourth [expr {$ook::carrier_start_s + 3 * 400 * $period}]
write_case [file join $cases levels_hunt.txt] $header [level_rows {} [list \
    [list [expr {$fourth + 4e-6}] 2] [list [expr {$fourth + 5e-6}] 1] \
    [list [expr {$fourth + 7e-6}] 2] [list [expr {$fourth + 8e-6}] 1]]]
