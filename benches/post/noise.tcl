# sensitivity estimate from the .noise figures of benches/noise.sp; ngspice simulates no noise in a transient,
# so this is an estimate and not a count of errors
#
# usage: tclsh benches/post/noise.tcl LOG

source [file join [file dirname [info script]] .. lib ook.tcl]
source [file join [file dirname [info script]] .. lib noise.tcl]

set rf_band_hz 40e6
set step_level_dbm -54.0
set segment_bits 40
set confidence 0.999

set log [ook::run_file [lindex $argv 0]]
noise::check_solver $log
set figures [ook::read_figures $log {r_high_ohm r_generic_ohm vn_high vn_generic vn_rf vn_baseband step_54}]
if {![info exists env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set"
}
set kelvin [noise::kelvin $env(SIGNOFF_TEMP)]

# poly resistors must make their thermal noise, or the estimate reads low
foreach {name ohm volt} [list high r_high_ohm vn_high generic r_generic_ohm vn_generic] {
    set ratio [expr {[dict get $figures $volt] / [noise::thermal_v [dict get $figures $ohm] $kelvin 1.0]}]
    puts "poly_${name}_noise_ratio = [format %.4f $ratio]"
    if {abs($ratio - 1.0) > 0.05} {
        error "res_${name}_po noise is [format %.3f $ratio] of 4kTR"
    }
}

# carrier band, referred to the 50 ohm source
set rf_dbm [noise::available_dbm [dict get $figures vn_rf]]
set source_dbm [noise::available_dbm [noise::thermal_v $noise::source_ohm $kelvin $rf_band_hz]]
puts "rf_noise_dbm = [format %.2f $rf_dbm]"
puts "rf_nf_db = [format %.2f [expr {$rf_dbm - $source_dbm}]]"

# required margin for a segment free of errors
set ber [noise::segment_ber $segment_bits $confidence]
set required [noise::q_inverse $ber]
set snr_db [noise::required_snr_db $ber]
puts "required_ber = [format %.3e $ber]"
puts "required_snr_db = [format %.2f $snr_db]"

# data band after the detector, against the -54 dBm step
set step [dict get $figures step_54]
set baseband [dict get $figures vn_baseband]
noise::positive "detector step" $step
noise::positive "baseband noise" $baseband
set baseband_margin [expr {$step / (2.0 * $baseband)}]
puts "step_54_mv = [format %.3f [expr {1e3 * $step}]]"
puts "bb_noise_mv = [format %.4f [expr {1e3 * $baseband}]]"
puts "bb_margin_54 = [format %.3f $baseband_margin]"

puts "sens_rf_dbm = [format %.2f [expr {$rf_dbm + $snr_db}]]"
puts "sens_est_dbm = [format %.2f [noise::sensitivity_dbm $required $rf_dbm $step_level_dbm $baseband_margin]]"
