# bits and gain changes of each piece of the level record, checked after each piece's settling allowance
#
# usage: tclsh benches/post/levels.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib ook.tcl]

# same latency as the prbs benches
set latency_s 6e-9
set code_step_s 5e-9

set table [ook::read_table [ook::run_file [lindex $argv 0]]]
set times [ook::column $table time]
set data [ook::column $table v(data)]
set gain1 [ook::column $table v(gain1)]
set gain0 [ook::column $table v(gain0)]
set threshold [expr {0.5 * [ook::supply]}]
set period [expr {$ook::bit_ns * 1e-9}]
set pattern [ook::levels_pattern]
set settle $ook::level_settle_bits

set index 0
set worst_errors 0
set worst_extra 0
set entry_code 0
foreach piece $ook::level_pieces {
    lassign $piece level count
    set piece_s [expr {$ook::carrier_start_s + $index * $period}]
    set end_s [expr {$piece_s + $count * $period}]

    # bits after the settling allowance
    set expected [lrange $pattern [expr {$index + $settle}] [expr {$index + $count - 1}]]
    set observed [ook::sample_bits $times $data [expr {$piece_s + $settle * $period}] [llength $expected] \
        $latency_s $threshold]
    set errors [expr {[llength $expected] - [ook::count_correct $expected $observed]}]

    # gain changes through the piece, beyond the ones that the move to its final code needs
    set sample_times {}
    for {set t $piece_s} {$t <= $end_s} {set t [expr {$t + $code_step_s}]} {
        lappend sample_times $t
    }
    set codes [ook::codes $times $gain1 $gain0 $sample_times $threshold]
    set final_code [lindex $codes end]
    set changes [ook::code_changes [concat $entry_code $codes]]
    set extra [expr {$changes - abs($final_code - $entry_code)}]

    puts "piece at $level dBm: $errors errors in [llength $expected] bits, $changes gain changes, final code\
        $final_code"
    if {$errors > $worst_errors} {
        set worst_errors $errors
    }
    if {$extra > $worst_extra} {
        set worst_extra $extra
    }
    set entry_code $final_code
    incr index $count
}
puts "worst_piece_errors = $worst_errors"
puts "worst_extra_changes = $worst_extra"
