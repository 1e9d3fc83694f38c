# noise arithmetic of the sensitivity estimate: available power, gaussian tails and the level that meets a
# required decision margin

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable source_ohm 50.0

    # the paper's operating point: 12 dB of snr for a bit error rate of 1e-3
    variable reference_snr_db 12.0
    variable reference_ber 1e-3
}

# klu gives wrong .noise results, so every analysis of the log must name the default solver
proc noise::check_solver {path} {
    if {![file readable $path]} {
        error "no log file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set solvers [regexp -all -inline -line {^Using (\S+).* as Direct Linear Solver} $text]
    if {$solvers eq {}} {
        error "$path names no linear solver"
    }
    foreach {line solver} $solvers {
        if {$solver ne "SPARSE"} {
            error "$path ran with the $solver solver"
        }
    }
}

# finite numbers only; tcl takes nan and inf as doubles
proc noise::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc noise::positive {name value} {
    if {![noise::number $value] || $value <= 0} {
        error "$name must be a positive number, not '$value'"
    }
}

proc noise::kelvin {celsius} {
    if {![string is double -strict $celsius]} {
        error "temperature '$celsius' is not a number"
    }
    return [expr {$celsius + 273.15}]
}

# rms noise voltage of a resistor over a band
proc noise::thermal_v {ohm kelvin bandwidth_hz} {
    noise::positive resistance $ohm
    noise::positive temperature $kelvin
    noise::positive bandwidth $bandwidth_hz
    return [expr {sqrt(4.0 * $noise::boltzmann * $kelvin * $ohm * $bandwidth_hz)}]
}

proc noise::dbm {watt} {
    noise::positive power $watt
    return [expr {10.0 * log10($watt / 1e-3)}]
}

# available power of an rms noise voltage that is referred to the source voltage of a 50 ohm source
proc noise::available_dbm {volt_rms} {
    noise::positive "noise voltage" $volt_rms
    return [noise::dbm [expr {$volt_rms * $volt_rms / (4.0 * $noise::source_ohm)}]]
}

# upper tail of the unit gaussian, by simpson's rule out to 12 sigma past x
proc noise::q {x} {
    if {![string is double -strict $x]} {
        error "q of '$x'"
    }
    if {$x < 0} {
        return [expr {1.0 - [noise::q [expr {-$x}]]}]
    }
    set intervals 4000
    set width [expr {12.0 / $intervals}]
    set sum 0.0
    for {set i 0} {$i <= $intervals} {incr i} {
        set u [expr {$x + $i * $width}]
        set weight [expr {$i == 0 || $i == $intervals ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * exp(-0.5 * $u * $u)}]
    }
    return [expr {$sum * $width / 3.0 / sqrt(2.0 * acos(-1.0))}]
}

proc noise::q_inverse {probability} {
    if {![string is double -strict $probability] || $probability <= 0 || $probability >= 0.5} {
        error "tail probability must lie between 0 and 0.5, not '$probability'"
    }
    set low 0.0
    set high 40.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[noise::q $middle] > $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# bit error rate that leaves a segment of this many bits free of errors with the given probability
proc noise::segment_ber {bits confidence} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "segment length must be a positive integer, not '$bits'"
    }
    if {![string is double -strict $confidence] || $confidence <= 0 || $confidence >= 1} {
        error "confidence must lie between 0 and 1, not '$confidence'"
    }
    return [expr {1.0 - pow($confidence, 1.0 / $bits)}]
}

# the paper's snr, scaled by the gaussian decision margin that the lower error rate needs
proc noise::required_snr_db {ber} {
    set margin [noise::q_inverse $ber]
    set reference [noise::q_inverse $noise::reference_ber]
    return [expr {$noise::reference_snr_db + 20.0 * log10($margin / $reference)}]
}

# decision margin (step over twice the rms noise) of carrier noise alone, at an input level in dBm; the paper's
# snr maps onto the gaussian margin of its error rate
proc noise::rf_margin {level_dbm noise_dbm} {
    set snr_db [expr {$level_dbm - $noise_dbm}]
    set reference [noise::q_inverse $noise::reference_ber]
    return [expr {$reference * pow(10.0, ($snr_db - $noise::reference_snr_db) / 20.0)}]
}

# decision margin of the noise after the detector, from its margin at a known level; the step is taken to
# scale with input power, the detector's square law, which is the slower fall below that level
proc noise::baseband_margin {level_dbm known_dbm known_margin} {
    return [expr {$known_margin * pow(10.0, ($level_dbm - $known_dbm) / 10.0)}]
}

# both noises add at the decision
proc noise::margin {level_dbm noise_dbm known_dbm known_margin} {
    set rf [noise::rf_margin $level_dbm $noise_dbm]
    set baseband [noise::baseband_margin $level_dbm $known_dbm $known_margin]
    return [expr {1.0 / sqrt(1.0 / ($rf * $rf) + 1.0 / ($baseband * $baseband))}]
}

# lowest input level whose margin reaches the required one, by bisection in dB
proc noise::sensitivity_dbm {required noise_dbm known_dbm known_margin} {
    foreach {name value} [list "required margin" $required "known margin" $known_margin] {
        noise::positive $name $value
    }
    foreach {name value} [list "noise level" $noise_dbm "known level" $known_dbm] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    set low -200.0
    set high 40.0
    if {[noise::margin $high $noise_dbm $known_dbm $known_margin] < $required} {
        error "no input level up to $high dBm gives the required margin"
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[noise::margin $middle $noise_dbm $known_dbm $known_margin] < $required} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}
