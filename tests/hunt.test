package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# runs the hunt deck with ook_afe replaced by a stand-in whose window slicers switch at known input levels, one
# pair of levels per gain setting; an empty level never switches, bursts adds 40 ns pulses every 300 ns to both
# flags (above switching on, below switching off), and held sits stray volts above det, which is 50 mV above zb
proc hunt_run {up40 lo20 up20 lo0 {bursts 0} {stray 0}} {
    set handle [open [file join $::root benches hunt.sp] r]
    set text [read $handle]
    close $handle
    foreach name {up40 lo20 up20 lo0} {
        set level [set $name]
        if {$level eq {}} {
            set level 40.0
        }
        set $name [expr {0.632456 * pow(10, $level / 20.0)}]
    }
    set fixture ".param vdd=1.8
vdd vdd 0 {vdd}
vburst burst 0 pulse(0 $bursts 650n 1n 1n 40n 300n)
.subckt stand_in env vdd burst above below
babove above 0 v = v(vdd) * max(u(v(env) - ({lo1_on} > 0.5 ? ({lo2_on} > 0.5 ? 1e3 : $up20) : $up40)), v(burst))
bbelow below 0 v = v(vdd) * u(({lo1_on} > 0.5 ? ({lo2_on} > 0.5 ? $lo0 : $lo20) : 1e3) - v(env)) * (1 - v(burst))
bzb zb 0 v = 0.1
bdet det 0 v = 0.15
bheld held 0 v = 0.15 + $stray
.ends
xafe env vdd burst above below stand_in"
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match {.include $ROOT/spice/*} $line]} {
            continue
        }
        if {$line eq {.include $ROOT/benches/lib/afe_fixture.spice}} {
            set line $fixture
        }
        lappend lines [string map [list {$ROOT} $::root] $line]
    }
    set folder [makeDirectory run_hunt]
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $lines "\n"]
    close $handle
    set previous [pwd]
    cd $folder
    catch {exec ngspice -b run.sp < /dev/null 2>@1} output
    cd $previous
    removeDirectory run_hunt
    return $output
}

# every value printed under a name, in order
proc figures {output name} {
    set values {}
    foreach {-> value} [regexp -all -inline "\n$name = (\[-0-9.e+\]+)" $output] {
        lappend values $value
    }
    return $values
}

proc near {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values target $expected {
        if {abs($value - $target) > 0.05} {
            return 0
        }
    }
    return 1
}

test hunt-levels {each search finds its own setting's level} -body {
    set output [hunt_run -41.0 -37.5 -22.0 -16.5]
    list [near [figures $output up40_dbm] -41.0] [near [figures $output lo20_dbm] -37.5] \
        [near [figures $output up20_dbm] -22.0] [near [figures $output lo0_dbm] -16.5]
} -result {1 1 1 1}
test hunt-negative {a window narrower than the step gives a negative margin, pair by pair} -body {
    set output [hunt_run -41.0 -37.5 -22.0 -16.5]
    list [near [figures $output hunt_margin_db] {-3.5 -5.5}] [near [figures $output margin_40_20_db] -3.5] \
        [near [figures $output margin_20_0_db] -5.5]
} -result {1 1 1}
test hunt-positive {upper trip above the next release gives a positive margin, the pairs in the other order} -body {
    set output [hunt_run -36.0 -40.5 -14.0 -20.0]
    list [near [figures $output margin_40_20_db] 4.5] [near [figures $output margin_20_0_db] 6.0]
} -result {1 1}
test hunt-no-trip {an upper trip that never happens gives no level and no margin for its pair} -body {
    set output [hunt_run {} -37.5 -22.0 -16.5]
    list [figures $output up40_dbm] [figures $output margin_40_20_db] [near [figures $output hunt_margin_db] -5.5]
} -result {{} {} 1}
test hunt-no-release {a release that never happens gives no level and no margin for its pair} -body {
    set output [hunt_run -41.0 -37.5 -22.0 {}]
    list [figures $output lo0_dbm] [figures $output margin_20_0_db] [near [figures $output hunt_margin_db] -3.5]
} -result {{} {} 1}
test hunt-early-release {a below that is already released when the search starts gives no level} -body {
    set output [hunt_run -41.0 -60.0 -22.0 -16.5]
    list [figures $output lo20_dbm] [figures $output margin_40_20_db]
} -result {{} {}}

test hunt-bursts {short pulses on both flags before the real switches are no trips} -body {
    set output [hunt_run -38.0 -36.0 -18.0 -16.0 1]
    list [near [figures $output up40_dbm] -38.0] [near [figures $output lo20_dbm] -36.0] \
        [near [figures $output up20_dbm] -18.0] [near [figures $output lo0_dbm] -16.0]
} -result {1 1 1 1}
test hunt-bursts-only {a flag that only pulses and never switches for good gives no level} -body {
    set output [hunt_run {} {} -18.0 -16.0 1]
    list [figures $output up40_dbm] [figures $output lo20_dbm] [figures $output margin_40_20_db]
} -result {{} {} {}}

test hunt-stray {a held level far from det gives no level, the margins with it} -body {
    set output [hunt_run -41.0 -37.5 -22.0 -16.5 0 0.03]
    list [figures $output up40_dbm] [figures $output lo0_dbm] [figures $output hunt_margin_db]
} -result {{} {} {}}
test hunt-near {a held level within the tolerance of det still gives the levels} -body {
    set output [hunt_run -41.0 -37.5 -22.0 -16.5 0 0.02]
    near [figures $output hunt_margin_db] {-3.5 -5.5}
} -result 1

cleanupTests
