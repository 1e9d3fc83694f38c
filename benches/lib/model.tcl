# fits and comparisons of the detector model bench

namespace eval model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable carrier_hz 480e6
}

proc model::thermal_voltage {celsius} {
    return [expr {$model::boltzmann * ($celsius + 273.15) / $model::charge}]
}

proc model::require_numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {$value * 0.0}}]} {
            error "$name holds '$value', which is not a number"
        }
    }
}

# least-squares line y = a + b x
proc model::line_fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "line fit has [llength $xs] x values and [llength $ys] y values"
    }
    if {$count < 3} {
        error "line fit needs at least 3 points, has $count"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator <= 0} {
        error "line fit over points that share one x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $intercept $slope]
}

# ideality factor m from ln(i) against v over currents i_low to i_high, and the v that gives i_ref
proc model::ideality {currents volts ut i_low i_high i_ref} {
    model::require_numbers currents $currents
    model::require_numbers volts $volts
    set xs {}
    set ys {}
    foreach current $currents volt $volts {
        if {$current >= $i_low && $current <= $i_high} {
            lappend xs $volt
            lappend ys [expr {log($current)}]
        }
    }
    if {[llength $xs] < 5} {
        error "only [llength $xs] I-V points lie between $i_low and $i_high A"
    }
    lassign [model::line_fit $xs $ys] intercept slope
    if {$slope <= 0} {
        error "the I-V current does not rise with its voltage"
    }
    return [dict create m [expr {1.0 / ($slope * $ut)}] v_ref [expr {(log($i_ref) - $intercept) / $slope}] \
        points [llength $xs]]
}

# EKV inversion function of the stack, the voltage above v_th per 2 n UT at a current i over i_spec
proc model::inversion {ratio} {
    set root [expr {sqrt($ratio)}]
    if {$root > 30} {
        return $root
    }
    return [expr {log(exp($root) - 1)}]
}

# for one i_spec the stack law v = v_th + 2 n UT inversion(i / i_spec) + r_stack i is linear in its other three
# parameters; with fixed_r the series resistance is held at zero
proc model::stack_at {points ut i_spec fixed_r} {
    set size [expr {$fixed_r ? 2 : 3}]
    set normal {}
    for {set i 0} {$i < $size} {incr i} {
        lappend normal [lrepeat $size 0.0]
    }
    set vector [lrepeat $size 0.0]
    foreach {volt current} $points {
        set row [list 1.0 [expr {2 * $ut * [model::inversion [expr {$current / $i_spec}]]}] $current]
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $volt}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    lassign [model::solve $normal $vector] v_th n r_stack
    if {$fixed_r} {
        set r_stack 0.0
    }
    set sum 0.0
    foreach {volt current} $points {
        set error [expr {$v_th + 2 * $n * $ut * [model::inversion [expr {$current / $i_spec}]] + $r_stack * $current \
            - $volt}]
        set sum [expr {$sum + $error * $error}]
    }
    return [dict create i_spec $i_spec v_th $v_th n $n r_stack $r_stack \
        rms [expr {sqrt($sum / ([llength $points] / 2))}]]
}

# stack law fitted to the I-V over currents above i_low: a grid of i_spec from 1 nA to 1 mA, then a golden
# section about the best point. A negative series resistance is not physical, so such a fit is repeated with
# none.
proc model::stack_fit {currents volts ut i_low} {
    model::require_numbers currents $currents
    model::require_numbers volts $volts
    set points {}
    foreach current $currents volt $volts {
        if {$current >= $i_low} {
            lappend points $volt $current
        }
    }
    if {[llength $points] < 20} {
        error "only [expr {[llength $points] / 2}] I-V points carry $i_low A or more"
    }
    foreach fixed_r {0 1} {
        set best {}
        for {set k 0} {$k <= 120} {incr k} {
            set fit [model::stack_at $points $ut [expr {1e-9 * pow(10, $k / 20.0)}] $fixed_r]
            if {$best eq {} || [dict get $fit rms] < [dict get $best rms]} {
                set best $fit
                set index $k
            }
        }
        set golden [expr {(sqrt(5) - 1) / 2}]
        set a [expr {($index - 1) / 20.0 - 9}]
        set b [expr {($index + 1) / 20.0 - 9}]
        for {set i 0} {$i < 30} {incr i} {
            set c [expr {$b - $golden * ($b - $a)}]
            set d [expr {$a + $golden * ($b - $a)}]
            if {[dict get [model::stack_at $points $ut [expr {pow(10, $c)}] $fixed_r] rms] < \
                    [dict get [model::stack_at $points $ut [expr {pow(10, $d)}] $fixed_r] rms]} {
                set b $d
            } else {
                set a $c
            }
        }
        set fit [model::stack_at $points $ut [expr {pow(10, ($a + $b) / 2)}] $fixed_r]
        if {[dict get $fit rms] < [dict get $best rms]} {
            set best $fit
        }
        if {[dict get $best r_stack] >= 0} {
            break
        }
    }
    if {[dict get $best n] <= 0} {
        error "the stack's I-V gives a slope factor of [dict get $best n]"
    }
    dict set best points [expr {[llength $points] / 2}]
    return $best
}

# drop of a fitted stack law at a current
proc model::stack_volt {stack current ut} {
    return [expr {[dict get $stack v_th] + 2 * [dict get $stack n] * $ut \
        * [model::inversion [expr {$current / [dict get $stack i_spec]}]] + [dict get $stack r_stack] * $current}]
}

# stack law of a given i_spec and n whose v_th puts it through the rest point (current, volt) with series r_stack
proc model::stack_through {rest i_spec n ut} {
    model::require_numbers "stack rest point" [list [dict get $rest current] [dict get $rest volt] $i_spec $n]
    if {$i_spec <= 0 || $n <= 0 || [dict get $rest current] <= 0} {
        error "stack law needs a positive i_spec, n and rest current"
    }
    set current [dict get $rest current]
    set v_th [expr {[dict get $rest volt] - 2 * $n * $ut * [model::inversion [expr {$current / $i_spec}]] \
        - [dict get $rest r_stack] * $current}]
    return [dict create i_spec $i_spec n_stack $n v_th $v_th]
}

# resistance through the origin, v = r i, over currents above i_floor
proc model::resistance {currents volts i_floor} {
    model::require_numbers currents $currents
    model::require_numbers volts $volts
    set sum_vi 0.0
    set sum_ii 0.0
    set points 0
    foreach current $currents volt $volts {
        if {$current > $i_floor} {
            set sum_vi [expr {$sum_vi + $volt * $current}]
            set sum_ii [expr {$sum_ii + $current * $current}]
            incr points
        }
    }
    if {$points < 3} {
        error "only $points points carry more than $i_floor A"
    }
    set value [expr {$sum_vi / $sum_ii}]
    if {$value <= 0} {
        error "resistance fit gives $value ohm"
    }
    return $value
}

# time constant of an exponential fall toward v_final that starts at t_start, fitted from high to low of the
# initial distance
proc model::fall_tau {times values t_start v_final {high 0.8} {low 0.2}} {
    model::require_numbers times $times
    model::require_numbers values $values
    set initial [expr {[ook::value_at $times $values $t_start] - $v_final}]
    if {$initial <= 0} {
        error "the fall starts at or below its final value"
    }
    set xs {}
    set ys {}
    set reached 0
    foreach t $times value $values {
        if {$t < $t_start} {
            continue
        }
        set distance [expr {($value - $v_final) / $initial}]
        if {$distance < $low} {
            set reached 1
            break
        }
        if {$distance <= $high} {
            lappend xs $t
            lappend ys [expr {log($distance)}]
        }
    }
    if {!$reached} {
        error "the fall never reaches [expr {round($low * 100)}] % of its start"
    }
    if {[llength $xs] < 5} {
        error "only [llength $xs] points on the fall"
    }
    lassign [model::line_fit $xs $ys] intercept slope
    if {$slope >= 0} {
        error "the fall does not fall"
    }
    return [expr {-1.0 / $slope}]
}

# idle sink i = i_sink (1 - exp(-v / v_sink)) through two points, the lower one in the knee
proc model::sink {v_low i_low v_high i_high} {
    model::require_numbers "sink points" [list $v_low $i_low $v_high $i_high]
    if {$v_low <= 0 || $v_high <= $v_low || $i_low <= 0 || $i_high <= 0} {
        error "sink points must lie at 0 < v_low < v_high with positive currents"
    }
    set ratio [expr {$i_low / $i_high}]
    if {$ratio >= 1 || $ratio <= $v_low / $v_high} {
        error "sink current ratio $ratio lies outside the knee's range"
    }
    # the ratio falls from 1 toward v_low / v_high as the knee widens
    set narrow [expr {$v_low / 50.0}]
    set wide [expr {$v_high * 50.0}]
    for {set i 0} {$i < 100} {incr i} {
        set knee [expr {sqrt($narrow * $wide)}]
        set trial [expr {(1 - exp(-$v_low / $knee)) / (1 - exp(-$v_high / $knee))}]
        if {$trial > $ratio} {
            set narrow $knee
        } else {
            set wide $knee
        }
    }
    set knee [expr {sqrt($narrow * $wide)}]
    return [dict create i_sink [expr {$i_high / (1 - exp(-$v_high / $knee))}] v_sink $knee]
}

proc model::softplus {x} {
    if {$x > 0} {
        return [expr {$x + log(1 + exp(-$x))}]
    }
    return [expr {log(1 + exp($x))}]
}

# driver current above idle, in volts across the rect load, at an instantaneous input v
proc model::drive {law v} {
    set knee [dict get $law knee]
    set offset [dict get $law offset]
    return [expr {[dict get $law gain] * $knee * ([model::softplus [expr {($v - $offset) / $knee}]] \
        - [model::softplus [expr {-$offset / $knee}]])}]
}

# rect load in volts of drive at a swing above rect_idle; the diode adds a square law above zero
proc model::load {law swing} {
    if {$swing > 0} {
        return [expr {$swing * (1 + $swing / [dict get $law limit])}]
    }
    return $swing
}

proc model::rect_slope {law tau amplitude omega t swing} {
    set input [expr {$amplitude * sin($omega * $t)}]
    return [expr {([model::drive $law $input] - [model::load $law $swing]) / $tau}]
}

# crest of rect above rect_idle on a carrier of the given amplitude, with the load's time constant tau, from
# a fourth-order Runge-Kutta run of tau d(swing)/dt = drive - load; the crest is taken over the last period
proc model::rect_crest {law tau amplitude {periods 20} {points 256}} {
    foreach name {gain offset knee limit} {
        if {![dict exists $law $name]} {
            error "rect law has no $name"
        }
        model::require_numbers "rect law $name" [list [dict get $law $name]]
    }
    model::require_numbers "rect time constant and amplitude" [list $tau $amplitude]
    if {$tau <= 0 || $amplitude <= 0 || [dict get $law knee] <= 0 || [dict get $law limit] <= 0} {
        error "rect crest needs a positive time constant, amplitude, knee and limit"
    }
    set omega [expr {2 * acos(-1) * $model::carrier_hz}]
    set h [expr {1.0 / $model::carrier_hz / $points}]
    set swing 0.0
    set crest {}
    for {set i 0} {$i < $periods * $points} {incr i} {
        set t [expr {$i * $h}]
        set k1 [model::rect_slope $law $tau $amplitude $omega $t $swing]
        set k2 [model::rect_slope $law $tau $amplitude $omega [expr {$t + $h / 2}] [expr {$swing + $h * $k1 / 2}]]
        set k3 [model::rect_slope $law $tau $amplitude $omega [expr {$t + $h / 2}] [expr {$swing + $h * $k2 / 2}]]
        set k4 [model::rect_slope $law $tau $amplitude $omega [expr {$t + $h}] [expr {$swing + $h * $k3}]]
        set swing [expr {$swing + $h * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6}]
        if {$i >= ($periods - 1) * $points && ($crest eq {} || $swing > $crest)} {
            set crest $swing
        }
    }
    return $crest
}

# largest difference in dB of the model's steps from the transistors', and where it lies
proc model::step_error {model_steps transistor_steps} {
    model::require_numbers "model steps" $model_steps
    model::require_numbers "transistor steps" $transistor_steps
    if {[llength $model_steps] == 0 || [llength $model_steps] != [llength $transistor_steps]} {
        error "[llength $model_steps] model steps against [llength $transistor_steps] transistor steps"
    }
    set worst -1.0
    set index 0
    foreach modelled $model_steps simulated $transistor_steps {
        if {$modelled <= 0 || $simulated <= 0} {
            error "step $index is not positive (model $modelled, transistors $simulated)"
        }
        set difference [expr {20 * log10($modelled / $simulated)}]
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
            set signed $difference
            set worst_index $index
        }
        incr index
    }
    return [dict create error_db $worst signed_db $signed index $worst_index]
}

# mean of det less the mean of rep over the span before each end time
proc model::steps {table ends span {det v(det)} {rep v(rep)}} {
    set times [ook::column $table time]
    set det_values [ook::column $table $det]
    set rep_values [ook::column $table $rep]
    set steps {}
    foreach end $ends {
        set from [expr {$end - $span}]
        lappend steps [expr {[ook::mean $times $det_values $from $end] - [ook::mean $times $rep_values $from $end]}]
    }
    return $steps
}

# differential peak at the rect pins for an available power in dBm at the 50 ohm input, through a gain in dB
proc model::pin_amplitude {level_dbm gain_db} {
    set watts [expr {pow(10, ($level_dbm - 30) / 10.0)}]
    return [expr {sqrt(100 * $watts) * pow(10, $gain_db / 20.0)}]
}

# every level with every setting whose planned range holds it, as level setting amplitude
proc model::level_plan {levels ranges gains} {
    set plan {}
    foreach level $levels {
        set found 0
        dict for {setting range} $ranges {
            lassign $range low high
            if {$level >= $low && $level <= $high} {
                if {![dict exists $gains $setting]} {
                    error "no gain measured for the $setting dB setting"
                }
                lappend plan [list $level $setting [model::pin_amplitude $level [dict get $gains $setting]]]
                set found 1
            }
        }
        if {!$found} {
            error "no setting covers $level dBm"
        }
    }
    return $plan
}

# end times of each amplitude's dwell after the rest
proc model::ends {count rest dwell} {
    set ends {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend ends [expr {$rest + $i * $dwell}]
    }
    return $ends
}

# largest value of a column less base over the span before each end time
proc model::crests {table ends span column base} {
    set times [ook::column $table time]
    set values [ook::column $table $column]
    model::require_numbers $column $values
    set crests {}
    foreach end $ends {
        set from [expr {$end - $span}]
        set crest {}
        foreach t $times value $values {
            if {$t >= $from && $t <= $end && ($crest eq {} || $value > $crest)} {
                set crest $value
            }
        }
        if {$crest eq {}} {
            error "no $column sample lies between $from and $end s"
        }
        lappend crests [expr {$crest - $base}]
    }
    return $crests
}

# piecewise-linear envelope: rest, then each amplitude for dwell seconds, as time value pairs
proc model::envelope {amplitudes rest dwell} {
    set points [list 0 0 [format %.4g $rest] 0]
    set t $rest
    foreach amplitude $amplitudes {
        lappend points [format %.5g [expr {$t + 0.5e-9}]] [format %.6g $amplitude]
        set t [expr {$t + $dwell}]
        lappend points [format %.5g $t] [format %.6g $amplitude]
    }
    return $points
}

# the follower is counted off where its current lies more than e below its crest value, so on a cosine crest it
# conducts for acos(1 - m ut / crest) either side
proc model::off_time {m ut crest} {
    set period [expr {1.0 / $model::carrier_hz}]
    if {$crest <= 0} {
        error "crest must be positive"
    }
    set ratio [expr {$m * $ut / $crest}]
    if {$ratio >= 2} {
        return 0.0
    }
    set angle [expr {acos(1 - $ratio)}]
    return [expr {$period * (1 - $angle / acos(-1))}]
}

# least RC for a droop of fraction of the step while the follower is off
proc model::ripple_rc {m ut crest {fraction 0.25}} {
    return [expr {[model::off_time $m $ut $crest] / log(1 / (1 - $fraction))}]
}

# largest RC for a fall to fraction of the step within t_fall
proc model::fall_rc {t_fall {fraction 0.3}} {
    return [expr {$t_fall / log(1 / $fraction)}]
}

# solves a x = b by elimination with partial pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lappend rows [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "singular system"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $rows $i $column] / [lindex $rows $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $rows $i $size] / [lindex $rows $i $i]}]
    }
    return $result
}

proc model::cost {residuals} {
    set sum 0.0
    foreach residual $residuals {
        set sum [expr {$sum + $residual * $residual}]
    }
    return $sum
}

# damped Gauss-Newton over a fixed number of passes. evaluate takes a list of parameter vectors and returns a
# residual vector for each, so that one simulation can hold a point and its finite-difference neighbours.
proc model::least_squares {evaluate start steps passes} {
    set count [llength $start]
    set best $start
    set best_cost {}
    set damping 1e-2
    set trial $start
    for {set pass 0} {$pass <= $passes} {incr pass} {
        set points [list $trial]
        for {set k 0} {$k < $count} {incr k} {
            set point $trial
            lset point $k [expr {[lindex $trial $k] + [lindex $steps $k]}]
            lappend points $point
        }
        set results [{*}$evaluate $points]
        set residuals [lindex $results 0]
        set cost [model::cost $residuals]
        if {$best_cost ne {} && $cost >= $best_cost} {
            # a step that made it worse is taken back, and the next one is shorter
            set damping [expr {$damping * 10}]
            set trial $best
            set residuals $best_residuals
            set jacobian $best_jacobian
        } else {
            set best $trial
            set best_cost $cost
            set best_residuals $residuals
            set damping [expr {max($damping / 3, 1e-6)}]
            set jacobian {}
            for {set k 0} {$k < $count} {incr k} {
                set column {}
                foreach moved [lindex $results [expr {$k + 1}]] base $residuals {
                    lappend column [expr {($moved - $base) / [lindex $steps $k]}]
                }
                lappend jacobian $column
            }
            set best_jacobian $jacobian
        }
        if {$pass == $passes} {
            break
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                set sum 0.0
                foreach a [lindex $jacobian $i] b [lindex $jacobian $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                if {$i == $j} {
                    set sum [expr {$sum * (1 + $damping)}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $jacobian $i] r $residuals {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }
        set delta [model::solve $normal $gradient]
        set trial {}
        foreach value $best change $delta {
            lappend trial [expr {$value + $change}]
        }
    }
    return [dict create parameters $best cost $best_cost residuals $best_residuals]
}
