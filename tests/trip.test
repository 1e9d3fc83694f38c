package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# runs the control block of a trip-search bench on a stand-in whose window slicers switch at a known level
proc trip_run {bench trip {ramp ramp.spice} {volts_per_unit 0.632456}} {
    set handle [open [file join $::root benches $bench.sp] r]
    set text [read $handle]
    close $handle
    if {![regexp {\n\.control\n(.*?)\n\.endc} $text -> control]} {
        error "$bench.sp has no control block"
    }
    set threshold [expr {$volts_per_unit * pow(10, $trip / 20.0)}]
    set folder [makeDirectory run_$bench]
    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle "trip search stand-in
.param vdd=1.8 fast_start=10u fast_stop=10.1u
vdd vdd 0 {vdd}
venvu envu 0 0
.include [file join $::root benches lib $ramp]
.subckt stand_in env vdd data above below
babove above 0 v = v(vdd) * u(v(env) - $threshold)
bbelow below 0 v = v(vdd) * u($threshold - v(env))
bdata data 0 v = 0
bdet det 0 v = 0.1
bzb zb 0 v = 0.1
.ends
xafe env vdd data above below stand_in
* det and zb at the top level too, where the core bench reads them
bdet det 0 v = 0.1
bzb zb 0 v = 0.1
.control
$control
.endc
.end"
    close $handle
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp < /dev/null 2>@1} output]
    cd $previous
    set wrote [file exists [file join $folder $bench.txt]]
    removeDirectory run_$bench
    return [list $output $wrote]
}

proc figure {output name} {
    if {[regexp "\n$name = (\[-0-9.e+\]+)" $output -> value]} {
        return $value
    }
    return {}
}

test hi40-trip {the ramp finds the level where above trips} -body {
    lassign [trip_run hi40 -37.0] output wrote
    list [expr {abs([figure $output trip_dbm] + 37.0) < 0.05}] $wrote
} -result {1 1}
test hi40-no-trip {a ramp that never trips gives no level and no second pass} -body {
    lassign [trip_run hi40 -24.0] output wrote
    list [figure $output trip_dbm] $wrote
} -result {{} 0}
test ripple-release {the ramp finds the level where below releases} -body {
    lassign [trip_run ripple -30.0] output wrote
    list [expr {abs([figure $output release_dbm] + 30.0) < 0.05}] $wrote
} -result {1 1}
test ripple-no-release {a ramp that never releases gives no level and no second pass} -body {
    lassign [trip_run ripple -20.0] output wrote
    list [figure $output release_dbm] $wrote
} -result {{} 0}
test core-trip {the core's ramp finds the amplitude where above trips, in dB of 1 v} -body {
    lassign [trip_run core -18.0 core_ramp.spice 1.0] output wrote
    list [expr {abs([figure $output trip_db] + 18.0) < 0.05}] $wrote
} -result {1 1}
test core-no-trip {a core ramp that never trips gives no amplitude and no second pass} -body {
    lassign [trip_run core 0.0 core_ramp.spice 1.0] output wrote
    list [figure $output trip_db] $wrote
} -result {{} 0}

cleanupTests
