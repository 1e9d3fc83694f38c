package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches lib noise.tcl]

proc noise_post {name {celsius 27}} {
    if {$celsius eq {}} {
        unset -nocomplain ::env(SIGNOFF_TEMP)
    } else {
        set ::env(SIGNOFF_TEMP) $celsius
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    return [exec tclsh [file join $::root benches post noise.tcl] [file join $::cases $name] 2>@1]
}

proc figure {text name} {
    if {![regexp "$name = (\[-0-9.eE+\]+)" $text -> value]} {
        error "no $name in output"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance}
}

# available power
test noise-50-ohm {50 ohm at 290 K over 1 MHz is -114 dBm available} {
    near [noise::available_dbm [noise::thermal_v 50 290 1e6]] -113.975 0.01
} 1
test noise-voltage-squared {twice the noise voltage is 6 dB more power, not 3} {
    set one [noise::available_dbm 1e-6]
    near [expr {[noise::available_dbm 2e-6] - $one}] 6.02 0.01
} 1
test noise-bandwidth {twice the bandwidth is 3 dB more power} {
    set one [noise::available_dbm [noise::thermal_v 50 290 1e6]]
    near [expr {[noise::available_dbm [noise::thermal_v 50 290 2e6]] - $one}] 3.01 0.01
} 1
test noise-no-power {a noise voltage of zero fails} -body {
    noise::available_dbm 0
} -returnCodes error -match glob -result "*positive*"

# gaussian tail and the required snr
test noise-q-inverse {the tail of 1e-3 lies at 3.090 sigma} {
    near [noise::q_inverse 1e-3] 3.0902 0.0005
} 1
test noise-q-sign {the tail below -1 sigma is the complement of the one above +1 sigma} {
    list [near [noise::q 1.0] 0.158655 1e-5] [near [noise::q -1.0] 0.841345 1e-5]
} {1 1}
test noise-segment-ber {40 bits free of errors with a probability of 0.999 need 2.50e-5} {
    near [noise::segment_ber 40 0.999] 2.5012e-5 1e-8
} 1
test noise-reference-snr {the paper's error rate needs the paper's 12 dB} {
    near [noise::required_snr_db 1e-3] 12.0 1e-6
} 1
test noise-segment-snr {2.5e-5 needs 2.36 dB more than 1e-3} {
    near [noise::required_snr_db [noise::segment_ber 40 0.999]] 14.361 0.005
} 1
test noise-bad-probability {a tail probability of 0.7 fails} -body {
    noise::q_inverse 0.7
} -returnCodes error -match glob -result "*between 0 and 0.5*"

# sensitivity from the two noises
test noise-rf-only {carrier noise alone gives its level plus the required snr} {
    set required [noise::q_inverse [noise::segment_ber 40 0.999]]
    near [noise::sensitivity_dbm $required -100.0 -54.0 1e9] [expr {-100.0 + 14.361}] 0.01
} 1
test noise-baseband-only {baseband noise alone scales the known level by the margin in power} {
    near [noise::sensitivity_dbm 3.0 -300.0 -54.0 6.0] -57.010 0.01
} 1
# at -54 dBm both margins equal the required one; with the baseband margin growing as power and the carrier
# margin as amplitude, the sum meets it where the power ratio is the golden ratio, 2.09 dB higher
test noise-sum {two equal margins add as noise powers} {
    set required [noise::q_inverse 1e-3]
    near [noise::sensitivity_dbm $required -66.0 -54.0 $required] -51.910 0.01
} 1
test noise-out-of-reach {a margin that no level reaches fails} -body {
    noise::sensitivity_dbm 4.0 40.0 -54.0 1e-9
} -returnCodes error -match glob -result "*no input level*"

# the post script on whole logs
test noise-post-known {the synthetic log gives a noise figure of 0 dB and -55.70 dBm} {
    set text [noise_post noise_good.log]
    list [near [figure $text rf_nf_db] 0.0 0.01] [near [figure $text bb_margin_54] 6.0 0.001] \
        [near [figure $text sens_est_dbm] -55.70 0.02] [near [figure $text poly_high_noise_ratio] 1.0 0.001]
} {1 1 1 1}
test noise-post-silent-poly {a poly resistor without noise fails} -body {
    noise_post noise_silent_poly.log
} -returnCodes error -match glob -result "*res_high_po noise is 0.000 of 4kTR*"
test noise-post-twice {a figure printed twice fails} -body {
    noise_post noise_twice.log
} -returnCodes error -match glob -result "*step_54 printed twice*"
test noise-post-garbled {a figure that is not a number fails} -body {
    noise_post noise_garbled.log
} -returnCodes error -match glob -result "*vn_rf is not a number*"
test noise-post-no-step {a log without the step fails} -body {
    noise_post noise_missing_step.log
} -returnCodes error -match glob -result "*no figure step_54*"
test noise-post-klu {a log run with klu fails} -body {
    noise_post noise_klu.log
} -returnCodes error -match glob -result "*ran with the KLU solver*"
test noise-post-missing {a missing log fails} -body {
    noise_post no_such_noise.log
} -returnCodes error -match glob -result "*no log file*"
test noise-post-no-temperature {a run without its temperature fails} -body {
    noise_post noise_good.log {}
} -returnCodes error -match glob -result "*SIGNOFF_TEMP is not set*"

cleanupTests
