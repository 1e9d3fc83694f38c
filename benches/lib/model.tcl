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

# x at which a rising table reaches y, by linear interpolation
proc model::invert {xs ys y} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "table to invert needs matching x and y lists"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $ys $i] <= [lindex $ys [expr {$i - 1}]]} {
            error "table to invert does not rise at point $i"
        }
    }
    if {$y < [lindex $ys 0] || $y > [lindex $ys end]} {
        error "$y lies outside the table's range [lindex $ys 0] to [lindex $ys end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set y1 [lindex $ys $i]
        if {$y <= $y1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set x0 [lindex $xs [expr {$i - 1}]]
            set x1 [lindex $xs $i]
            return [expr {$x0 + ($x1 - $x0) * ($y - $y0) / ($y1 - $y0)}]
        }
    }
}

# sharp law crest = g d / sqrt(1 + g d / limit) with d = amplitude - offset. For one offset 1 / crest^2 is linear
# in 1 / d^2 and 1 / d, and the weights make the residual relative.
proc model::law_at_offset {amplitudes crests offset} {
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sa 0.0
    set sb 0.0
    foreach amplitude $amplitudes crest $crests {
        set drive [expr {$amplitude - $offset}]
        set a [expr {pow($crest / $drive, 2)}]
        set b [expr {$crest * $crest / $drive}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sa [expr {$sa + $a}]
        set sb [expr {$sb + $b}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    set p [expr {($sa * $sbb - $sb * $sab) / $determinant}]
    set q [expr {($saa * $sb - $sab * $sa) / $determinant}]
    # a law that does not compress keeps a limit far above every crest
    if {$p > 0 && $q < 1e-3 * sqrt($p) / [tcl::mathfunc::max {*}$crests]} {
        set q [expr {1e-3 * sqrt($p) / [tcl::mathfunc::max {*}$crests]}]
        set p [expr {($sa - $q * $sab) / $saa}]
    }
    if {$p <= 0 || $q <= 0} {
        return {}
    }
    set gain [expr {1.0 / sqrt($p)}]
    set limit [expr {1.0 / ($gain * $q)}]
    set fit [dict create gain $gain offset $offset limit $limit]
    set sum 0.0
    foreach amplitude $amplitudes crest $crests {
        set sum [expr {$sum + pow(log([model::law $fit $amplitude] / $crest), 2)}]
    }
    dict set fit rms_db [expr {20 / log(10) * sqrt($sum / [llength $crests])}]
    return $fit
}

proc model::fit_law {amplitudes crests} {
    model::require_numbers amplitudes $amplitudes
    model::require_numbers crests $crests
    if {[llength $amplitudes] < 4 || [llength $amplitudes] != [llength $crests]} {
        error "law fit needs at least 4 amplitudes with a crest each"
    }
    foreach amplitude $amplitudes crest $crests {
        if {$amplitude <= 0 || $crest <= 0} {
            error "law fit needs positive amplitudes and crests"
        }
    }
    set smallest [tcl::mathfunc::min {*}$amplitudes]
    set best {}
    set steps 200
    set low [expr {-$smallest}]
    set width [expr {1.95 * $smallest / $steps}]
    for {set i 0} {$i <= $steps} {incr i} {
        set fit [model::law_at_offset $amplitudes $crests [expr {$low + $i * $width}]]
        if {$fit ne {} && ($best eq {} || [dict get $fit rms_db] < [dict get $best rms_db])} {
            set best $fit
        }
    }
    if {$best eq {}} {
        error "no rectifier law fits these crests"
    }

    # golden section about the best grid point
    set golden [expr {(sqrt(5) - 1) / 2}]
    set a [expr {[dict get $best offset] - $width}]
    set b [expr {min([dict get $best offset] + $width, 0.99 * $smallest)}]
    for {set i 0} {$i < 40} {incr i} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        set fit_c [model::law_at_offset $amplitudes $crests $c]
        set fit_d [model::law_at_offset $amplitudes $crests $d]
        set cost_c [expr {$fit_c eq {} ? 1e9 : [dict get $fit_c rms_db]}]
        set cost_d [expr {$fit_d eq {} ? 1e9 : [dict get $fit_d rms_db]}]
        if {$cost_c < $cost_d} {
            set b $d
        } else {
            set a $c
        }
    }
    set fit [model::law_at_offset $amplitudes $crests [expr {($a + $b) / 2}]]
    if {$fit ne {} && [dict get $fit rms_db] < [dict get $best rms_db]} {
        set best $fit
    }
    return $best
}

proc model::softplus {x} {
    if {$x > 0} {
        return [expr {$x + log(1 + exp(-$x))}]
    }
    return [expr {log(1 + exp($x))}]
}

# crest of the rectifier at an amplitude; without a knee the turn-on is sharp
proc model::law {fit amplitude} {
    set offset [dict get $fit offset]
    if {[dict exists $fit knee]} {
        set knee [dict get $fit knee]
        set drive [expr {[dict get $fit gain] * $knee * ([model::softplus [expr {($amplitude - $offset) / $knee}]] \
            - [model::softplus [expr {-$offset / $knee}]])}]
    } else {
        set drive [expr {[dict get $fit gain] * ($amplitude - $offset)}]
    }
    if {$drive <= 0} {
        return $drive
    }
    return [expr {$drive / sqrt(1 + $drive / [dict get $fit limit])}]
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
