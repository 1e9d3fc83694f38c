# measurement procedures shared by the chain benches and their tests

namespace eval ook {
    variable bit_ns 25.0
    variable carrier_start_s 200e-9
    variable preamble_bits 20
    variable segment_bits 40
    variable acquire_bits 64
    variable drop_bits 64
    variable after_drop_bits 176
    variable level_pieces {{-48 400} {-38 400} {-28 400} {-18 400} {-8 400} {-13 400} {-23 400} {-33 400} {-43 400}
        {-48 400}}
    variable level_settle_bits 200
    variable agcstep_bits 220
    variable agcstep_hold_bits 160
    variable agchold_bits 800
}

# figures printed by a deck as "name = number", each exactly once
proc ook::read_figures {path names} {
    if {![file readable $path]} {
        error "no log file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_0-9]+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[lsearch -exact $names $name] < 0} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "figure $name is not a number: $value"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name in $path"
        }
    }
    return $figures
}

# prbs7 (x^7 + x^6 + 1) from a nonzero 7-bit seed, first output bit first
proc ook::prbs7 {count {seed 0x7f}} {
    if {$seed <= 0 || $seed > 0x7f} {
        error "prbs7 seed must be 1 to 127"
    }
    set state $seed
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        lappend bits [expr {($state >> 6) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
    }
    return $bits
}

# the 40-bit segment that opens with the run of seven ones and six zeros
proc ook::segment {{count 40}} {
    set sequence [ook::prbs7 [expr {127 + $count}]]
    set text [join $sequence ""]
    set start [string first "1111111000000" $text]
    if {$start < 0} {
        error "prbs7 has no run of seven ones here"
    }
    return [lrange $sequence $start [expr {$start + $count - 1}]]
}

# wrdata table with a header of vector names (wr_vecnames, wr_singlescale)
proc ook::read_table {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "waveform file $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] fields, not [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc ook::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no column $name (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# linear interpolation of a waveform at time t
proc ook::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# logic levels of a signal at each bit centre plus a fixed latency
proc ook::sample_bits {times values start_s count latency_s threshold} {
    set period [expr {$ook::bit_ns * 1e-9}]
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$start_s + ($i + 0.5) * $period + $latency_s}]
        lappend bits [expr {[ook::value_at $times $values $t] > $threshold ? 1 : 0}]
    }
    return $bits
}

proc ook::count_correct {expected observed} {
    if {[llength $expected] != [llength $observed]} {
        error "expected [llength $expected] bits, sampled [llength $observed]"
    }
    set correct 0
    foreach e $expected o $observed {
        if {$e == $o} {
            incr correct
        }
    }
    return $correct
}

# mean of a waveform over a window, time-weighted
proc ook::mean {times values from to} {
    if {$to <= $from} {
        error "empty averaging window"
    }
    set area 0.0
    set previous_t $from
    set previous_v [ook::value_at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set last [ook::value_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_v) * ($to - $previous_t)}]
    return [expr {$area / ($to - $from)}]
}

proc ook::extremes {times values from to} {
    set low [ook::value_at $times $values $from]
    set high $low
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        if {$t > $to} {
            break
        }
        if {$v < $low} {
            set low $v
        }
        if {$v > $high} {
            set high $v
        }
    }
    return [list $low $high]
}

# first time after t_from at which the signal crosses level in the given direction, or an error
proc ook::first_crossing {times values t_from level direction} {
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$t < $t_from} {
            continue
        }
        if {($direction eq "fall" && $v < $level) || ($direction eq "rise" && $v > $level)} {
            if {$previous_t eq {}} {
                return $t
            }
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "signal never [expr {$direction eq "fall" ? "falls below" : "rises above"}] $level after $t_from"
}

proc ook::first_below {times values t_from level} {
    return [ook::first_crossing $times $values $t_from $level fall]
}

proc ook::first_above {times values t_from level} {
    return [ook::first_crossing $times $values $t_from $level rise]
}

# fall from the one level to within a fraction of the step above the zero level
proc ook::fall_time {times values t_off one zero {fraction 0.3}} {
    if {$one <= $zero} {
        error "one level $one is not above the zero level $zero"
    }
    set level [expr {$zero + $fraction * ($one - $zero)}]
    return [expr {[ook::first_below $times $values $t_off $level] - $t_off}]
}

# peak-to-peak ripple over the step, in a window of steady carrier
proc ook::ripple_ratio {times values from to zero} {
    lassign [ook::extremes $times $values $from $to] low high
    set step [expr {[ook::mean $times $values $from $to] - $zero}]
    if {$step <= 0} {
        error "no step above the zero level in the window"
    }
    return [expr {($high - $low) / $step}]
}

# bits until the code reaches its final value and holds to the end, or the run's length when it never does or
# when it holds for fewer than hold bits at the end
proc ook::settle_bits {codes final_code {hold 0}} {
    set count [llength $codes]
    if {$count == 0} {
        error "no code samples"
    }
    if {$hold < 0 || $hold > $count} {
        error "a hold of $hold bits does not fit $count code samples"
    }
    if {[lindex $codes end] != $final_code} {
        return $count
    }
    set settled $count
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $codes $i] != $final_code} {
            break
        }
        set settled $i
    }
    if {$count - $settled < $hold} {
        return $count
    }
    return $settled
}

# a file that a deck wrote, found in the run folder that the sign-off tool names
proc ook::run_file {name} {
    if {$name eq {}} {
        error "no waveform file named"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $name] eq "relative"} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

proc ook::supply {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

# carrier pattern of the acquire bench: prbs7 filler from the carrier start, then the checked segment
proc ook::acquire_pattern {} {
    return [concat [ook::prbs7 $ook::acquire_bits 0x35] [ook::segment] {0 0}]
}

# carrier pattern of the model's level record: one prbs7 run through every piece
proc ook::levels_pattern {} {
    set count 0
    foreach piece $ook::level_pieces {
        incr count [lindex $piece 1]
    }
    return [ook::prbs7 $count 0x35]
}

# carrier pattern of the drop bench; the long runs of seven ones and six zeros come 20 bits after the drop
proc ook::drop_pattern {} {
    return [concat [ook::prbs7 $ook::drop_bits 0x35] [ook::after_drop] {0 0}]
}

proc ook::after_drop {} {
    set sequence [ook::prbs7 [expr {2 * 127 + $ook::after_drop_bits}]]
    set start [expr {[string first "1111111000000" [join $sequence ""]] + 127 - 20}]
    return [lrange $sequence $start [expr {$start + $ook::after_drop_bits - 1}]]
}

# gain code of gain1 and gain0 at each time
proc ook::codes {times gain1 gain0 sample_times threshold} {
    set codes {}
    foreach t $sample_times {
        set high [expr {[ook::value_at $times $gain1 $t] > $threshold}]
        set low [expr {[ook::value_at $times $gain0 $t] > $threshold}]
        lappend codes [expr {2 * $high + $low}]
    }
    return $codes
}

# changes of a code sampled finely; a value seen in one sample alone is the skew between the two gain bits
proc ook::code_changes {codes} {
    if {[llength $codes] < 2} {
        error "too few code samples"
    }
    set changes 0
    set present [lindex $codes 0]
    set count [llength $codes]
    for {set i 1} {$i < $count} {incr i} {
        set code [lindex $codes $i]
        if {$code == $present} {
            continue
        }
        if {$i + 1 < $count && [lindex $codes [expr {$i + 1}]] != $code} {
            continue
        }
        incr changes
        set present $code
    }
    return $changes
}

# bits from the first bit sampled to the first one that opens a window of right bits, or the run's length
proc ook::recover_bits {expected observed window} {
    set count [llength $expected]
    if {$count != [llength $observed]} {
        error "expected $count bits, sampled [llength $observed]"
    }
    if {$window < 1 || $window > $count} {
        error "window of $window bits does not fit $count bits"
    }
    set run 0
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $expected $i] == [lindex $observed $i]} {
            incr run
            if {$run == $window} {
                return [expr {$i + 1 - $window}]
            }
        } else {
            set run 0
        }
    }
    return $count
}

# step of a detector above its zero bus: the difference averaged over a window of ones less that over zeros
proc ook::step {times det zb one_from one_to zero_from zero_to} {
    set one [expr {[ook::mean $times $det $one_from $one_to] - [ook::mean $times $zb $one_from $one_to]}]
    set zero [expr {[ook::mean $times $det $zero_from $zero_to] - [ook::mean $times $zb $zero_from $zero_to]}]
    set step [expr {$one - $zero}]
    if {$step <= 0} {
        error "no step: ones sit [format %.4g $step] V above zeros"
    }
    return $step
}

# peak-to-peak of a signal over a window, over a step
proc ook::pp_ratio {times values from to step} {
    if {$step <= 0} {
        error "step $step is not positive"
    }
    lassign [ook::extremes $times $values $from $to] low high
    return [expr {($high - $low) / $step}]
}

# runs of a logic signal at or above a level within a window; a signal that starts the window high counts once
proc ook::runs_above {times values from to level} {
    if {$to <= $from} {
        error "empty window"
    }
    if {[llength $times] < 2 || [lindex $times 0] > $from || [lindex $times end] < $to} {
        error "the waveform does not cover $from to $to"
    }
    set high [expr {[ook::value_at $times $values $from] >= $level}]
    set runs $high
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t > $to} {
            break
        }
        if {$v >= $level && !$high} {
            incr runs
        }
        set high [expr {$v >= $level}]
    }
    return $runs
}

# drift of a waveform in units per second: the mean of the second half of a window less that of the first,
# over half the window
proc ook::drift {times values from to} {
    set middle [expr {0.5 * ($from + $to)}]
    set early [ook::mean $times $values $from $middle]
    set late [ook::mean $times $values $middle $to]
    return [expr {($late - $early) / ($middle - $from)}]
}
