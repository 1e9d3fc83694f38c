# writes the log cases of the noise tests into tests/cases
#
# usage: tclsh tests/make_noise_cases.tcl

set cases [file join [file dirname [info script]] cases]

# a log as benches/noise.sp prints it at 27 C: 10 kohm and 50 ohm poly resistors with their 4kTR densities,
# carrier noise of a 50 ohm source alone over 40 MHz (so a noise figure of 0 dB), 1 mV of baseband noise and a
# 12 mV step, which is a margin of 6 at -54 dBm
proc write_noise_log {path {high_scale 1.0} {extra {}} {solver SPARSE}} {
    set kelvin 300.15
    set four_kt [expr {4.0 * 1.380649e-23 * $kelvin}]
    set handle [open $path w]
    puts $handle "Circuit: noise"
    puts $handle "Using $solver 1.3 as Direct Linear Solver"
    puts $handle "r_high_ohm = 10000"
    puts $handle "r_generic_ohm = 50"
    puts $handle [format "vn_high = %.6e" [expr {$high_scale * sqrt($four_kt * 10000.0)}]]
    puts $handle [format "vn_generic = %.6e" [expr {sqrt($four_kt * 50.0)}]]
    puts $handle [format "vn_rf = %.6e" [expr {sqrt($four_kt * 50.0 * 40e6)}]]
    puts $handle "vn_rf_out = 1e-3"
    puts $handle "vn_baseband = 1e-3"
    puts $handle "zero_det            =  6.239660e-02 from=  2.000000e-08 to=  5.500120e-08"
    puts $handle "step_54 = 0.012"
    foreach line $extra {
        puts $handle $line
    }
    close $handle
}

write_noise_log [file join $cases noise_good.log]
write_noise_log [file join $cases noise_silent_poly.log] 0.0
write_noise_log [file join $cases noise_twice.log] 1.0 {"step_54 = 0.013"}
write_noise_log [file join $cases noise_klu.log] 1.0 {} KLU

set handle [open [file join $cases noise_garbled.log] w]
puts $handle "Using SPARSE 1.3 as Direct Linear Solver"
puts $handle "r_high_ohm = 10000"
puts $handle "r_generic_ohm = 50"
puts $handle "vn_high = 1.29e-08"
puts $handle "vn_generic = 9.1e-10"
puts $handle "vn_rf = nan"
puts $handle "vn_baseband = 1e-3"
puts $handle "step_54 = 0.012"
close $handle

set handle [open [file join $cases noise_missing_step.log] w]
puts $handle "Using SPARSE 1.3 as Direct Linear Solver"
puts $handle "r_high_ohm = 10000"
puts $handle "r_generic_ohm = 50"
puts $handle "vn_high = 1.29e-08"
puts $handle "vn_generic = 9.1e-10"
puts $handle "vn_rf = 2.6e-6"
puts $handle "vn_baseband = 1e-3"
close $handle
