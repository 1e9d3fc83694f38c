# command bench of the detector model, model/pkdet.va

set root [file normalize [pwd]]
source [file join $root benches lib ook.tcl]
source [file join $root benches lib model.tcl]

# plan ranges of each setting in dBm of input, and the levels compared
set ranges [dict create 40 {-48 -36.4} 20 {-40.5 -16.4} 0 {-20.5 -8}]
set levels {}
for {set level -48} {$level <= -8} {incr level 2} {
    lappend levels $level
}

# follower fit window about the replica's rest current of about 8 uA, and the stack drop reference
set fit_low 3e-6
set fit_high 30e-6
set i_ref 10e-6

# the model's stack law is fitted from 1 uA up, and a zero series resistance is written as 1 ohm to keep its node
set stack_low 1e-6
set r_stack_floor 1.0

# carrier runs: rest before the carrier, time at each amplitude, and the averaging span at its end
set rest 150e-9
set dwell 80e-9
set span 30e-9
set sweep_points 12
set law_passes 10
set detector_points 8
set detector_passes 6
set knee_start 1.0
set limit_start 1.0
set fall_limit 12.5e-9

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

proc template {name substitutions} {
    set handle [open [file join $::root benches model $name] r]
    set text [read $handle]
    close $handle
    return [string map $substitutions $text]
}

# ngspice can report a bad deck and still exit 0, so its log is read too
proc simulate {name text} {
    set deck $name.sp
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck > $name.log 2>@1} message]} {
        error "ngspice failed on $deck: $message (see $name.log)"
    }
    set handle [open $name.log r]
    set log [read $handle]
    close $handle
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|timestep too small|singular matrix} $line]} {
            error "$deck: $line"
        }
    }
    return $log
}

proc last_row {path} {
    set table [ook::read_table $path]
    set row {}
    dict for {name values} $table {
        dict set row $name [lindex $values end]
    }
    return $row
}

proc carrier_run {name title includes dut osdi amplitudes save} {
    set envelope [model::envelope $amplitudes $::rest $::dwell]
    set stop [expr {$::rest + [llength $amplitudes] * $::dwell + 1e-9}]
    simulate $name [template carrier.sp [list @TITLE@ $title @HEADER@ $::env(SIGNOFF_HEADER) \
        @INCLUDES@ $includes @ENVELOPE@ [join $envelope ", "] @DUT@ $dut @OSDI@ $osdi \
        @SAVE@ $save @STOP@ [format %.4g $stop] @TABLE@ $name.txt]]
    set table [ook::read_table $name.txt]
    return [list [model::steps $table [model::ends [llength $amplitudes] $::rest $::dwell] $::span] $table]
}

proc model_card {name parameters} {
    set card ".model $name pkdet_va"
    dict for {key value} $parameters {
        append card " $key=[format %.6g $value]"
    }
    return $card
}

# one run of the model under several parameter sets, which share the carrier; the first takes det and rep
proc model_runs {name title amplitudes sets} {
    set lines {}
    set save {}
    set index 0
    foreach parameters $sets {
        set suffix [expr {$index == 0 ? {} : $index}]
        lappend lines "ndet$index inp inn det$suffix rep$suffix vss vss pkdet_model$index"
        lappend lines [model_card pkdet_model$index $parameters]
        if {$index > 0} {
            lappend lines "cdet$index det$suffix 0 20f" "crep$index rep$suffix 0 20f"
        }
        lappend save v(det$suffix) v(rep$suffix)
        incr index
    }
    lassign [carrier_run $name $title {} [join $lines "\n"] "pre_osdi $::osdi" $amplitudes [join $save]] \
        first table
    set results [list $first]
    set ends [model::ends [llength $amplitudes] $::rest $::dwell]
    for {set k 1} {$k < [llength $sets]} {incr k} {
        lappend results [model::steps $table $ends $::span v(det$k) v(rep$k)]
    }
    return $results
}

# log ratio of each modelled step to the transistors' step, one list a parameter set; a step that is not positive
# gives a large residual
proc log_residuals {runs wanted} {
    set results {}
    foreach steps $runs {
        set residuals {}
        foreach modelled $steps target $wanted {
            lappend residuals [expr {$modelled > 0 ? log($modelled / $target) : 10.0}]
        }
        lappend results $residuals
    }
    return $results
}

# residuals of the law's parameters (log gain, offset, log knee, log limit) against the transistors' sweep steps
proc law_residuals {points} {
    set sets {}
    foreach point $points {
        lassign $point log_gain offset log_knee log_limit
        set parameters $::parameters
        dict set parameters gain [expr {exp($log_gain)}]
        dict set parameters offset $offset
        dict set parameters knee [expr {exp($log_knee)}]
        dict set parameters swing_max [expr {exp($log_limit)}]
        lappend sets $parameters
    }
    incr ::law_runs
    return [log_residuals [model_runs law$::law_runs "model at the sweep amplitudes" $::sweep $sets] $::sweep_steps]
}

# residuals of the stack's slope factor at the carrier (log n) against the transistors' detector on a sine at rect
proc detector_residuals {points} {
    set sets {}
    foreach point $points {
        # a trial step far outside any slope factor is refused with large residuals, so the fit takes it back
        if {abs([lindex $point 0]) > 5} {
            return [lrepeat [llength $points] [lrepeat [llength $::detector_steps] 10.0]]
        }
        lassign $point log_n
        set parameters $::parameters
        foreach {key value} [model::stack_through $::stack_rest [dict get $::parameters i_spec] [expr {exp($log_n)}] \
                $::ut] {
            dict set parameters $key $value
        }
        lappend sets $parameters
    }
    incr ::detector_runs
    return [log_residuals [model_runs detector$::detector_runs "model detector on a sine at rect" $::crests $sets] \
        $::detector_steps]
}

proc print_ideality {follower with_diode} {
    puts "m_follower = [format %.4f [dict get $follower m]]"
    puts "m_diode = [format %.4f [dict get $with_diode m]]"
    puts "m_ratio = [format %.4f [expr {[dict get $with_diode m] / [dict get $follower m]}]]"
}

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_CORNER} {
        environment $name
    }
    set directory $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set ut [model::thermal_voltage $::env(SIGNOFF_TEMP)]

    cd $directory
    set handle [open .spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle

    # follower stack, discharge resistor, idle sink and fall in one block run
    simulate follower [template follower.sp [list @HEADER@ $header @NETLIST@ $netlist]]
    set iv [ook::read_table iv.txt]
    set currents [ook::column $iv current]
    set with_diode [model::ideality $currents [ook::column $iv stack] $ut $::fit_low $::fit_high $::i_ref]
    set follower [model::ideality $currents [ook::column $iv follower] $ut $::fit_low $::fit_high $::i_ref]

    # the follower bench stops at the stack's ideality factors, so its row does not hang on the law's fit
    if {$::argv eq "follower"} {
        print_ideality $follower $with_diode
        return
    }

    # the model is compiled here, so that a copy of the project under a planted fault needs no other build
    set ::osdi [file join $directory pkdet.osdi]
    if {[catch {exec openvaf [file join $::root model pkdet.va] -o $::osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }

    # stage gains
    set log [simulate agc [template agc.sp [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $::root]]]
    set gains [dict create]
    foreach setting {40 20 0} {
        if {![regexp "(^|\n)gain $setting (\[-0-9.e+\]+)" $log -> -> value]} {
            error "agc run printed no gain for the $setting dB setting"
        }
        dict set gains $setting $value
    }

    # stack law over the whole I-V above the stack floor
    set stack [model::stack_fit $currents [ook::column $iv stack] $ut $::stack_low]

    # discharge resistor, idle sink, fall
    set r_dis [model::resistance $currents [ook::column $iv hold] 1e-6]
    set low [last_row sink_low.txt]
    set high [last_row sink_high.txt]
    set sink [model::sink [dict get $low hold] [dict get $low sink] [dict get $high hold] [dict get $high sink]]
    set fall [ook::read_table fall.txt]
    set rc [model::fall_tau [ook::column $fall time] [ook::column $fall v(out)] 51e-9 0.0]

    # levels at the rect pins, and a swing sweep across them
    set plan [lsort -real -index 2 [model::level_plan $::levels $::ranges $gains]]
    set level_amplitudes {}
    foreach entry $plan {
        lappend level_amplitudes [lindex $entry 2]
    }
    set smallest [expr {0.8 * [lindex $level_amplitudes 0]}]
    set largest [expr {1.25 * [lindex $level_amplitudes end]}]
    set sweep {}
    for {set i 0} {$i < $::sweep_points} {incr i} {
        lappend sweep [expr {$smallest * pow($largest / $smallest, double($i) / ($::sweep_points - 1))}]
    }

    set transistors "xrect vdd vss inp inn rect rect_idle ibr rect_idle rect
xmain vdd vss rect det vss ibm pkdet
xrep vdd vss rect_idle rep vss ibp pkdet"
    set save "v(det) v(rep) v(rect_idle) v(rect)"
    lassign [carrier_run sweep "swing sweep of the rectifier and both detectors" ".include $netlist" \
        $transistors {} $sweep $save] sweep_steps sweep_table
    set times [ook::column $sweep_table time]
    set rect_idle [ook::mean $times [ook::column $sweep_table v(rect_idle)] [expr {$::rest - $::span}] $::rest]
    set zero [ook::mean $times [ook::column $sweep_table v(rep)] [expr {$::rest - $::span}] $::rest]
    set rect_rest [ook::mean $times [ook::column $sweep_table v(rect)] [expr {$::rest - $::span}] $::rest]
    set sweep_crests [model::crests $sweep_table [model::ends [llength $sweep] $::rest $::dwell] $::span v(rect) \
        $rect_rest]

    # admittance of rect with the main detector on it, and the small-signal gain into it, at the carrier
    set log [simulate rect_pin [template rect_pin.sp [list @HEADER@ $header @NETLIST@ $netlist]]]
    if {![regexp {(^|\n)gain ([-0-9.eE+]+)} $log -> -> rect_gain]} {
        error "rect_pin run printed no gain"
    }
    if {![regexp {(^|\n)admittance ([-0-9.eE+]+) ([-0-9.eE+]+)} $log -> -> conductance capacitance]} {
        error "rect_pin run printed no admittance"
    }
    model::require_numbers "rect pin figures" [list $rect_gain $conductance $capacitance]
    if {$conductance <= 0 || $capacitance <= 0 || $rect_gain <= 0} {
        error "rect pin gives conductance $conductance, capacitance $capacitance and gain $rect_gain"
    }
    set r_rect [expr {1.0 / $conductance}]
    set tau_rect [expr {$capacitance / $conductance}]
    set omega [expr {2 * acos(-1) * $model::carrier_hz}]
    set small_gain [expr {$rect_gain * sqrt(1 + pow($omega * $tau_rect, 2))}]

    set ::sweep $sweep
    set ::sweep_steps $sweep_steps
    set ::parameters [dict create gain 1 swing_max 1e3 offset 0 knee 1e-2 rect_idle $rect_idle \
        r_rect $r_rect c_rect $capacitance n_stack [dict get $stack n] i_spec [dict get $stack i_spec] \
        v_th [dict get $stack v_th] r_stack [expr {max([dict get $stack r_stack], $::r_stack_floor)}] \
        r_dis $r_dis c_store [expr {$rc / $r_dis}] i_sink [dict get $sink i_sink] v_sink [dict get $sink v_sink]]

    # the detectors alone on a sine at rect about rect_idle, and the model's detector behind a law that passes the
    # input straight to rect, to fit the stack's law at the carrier
    set smallest_crest [expr {0.8 * [tcl::mathfunc::min {*}$sweep_crests]}]
    set largest_crest [tcl::mathfunc::max {*}$sweep_crests]
    if {$smallest_crest <= 0} {
        error "the swing sweep gives a rect crest of [tcl::mathfunc::min {*}$sweep_crests] V"
    }
    set ::crests {}
    for {set i 0} {$i < $::detector_points} {incr i} {
        lappend ::crests [expr {$smallest_crest * pow($largest_crest / $smallest_crest, \
            double($i) / ($::detector_points - 1))}]
    }
    set detectors [format "brect rect 0 v = %.6g + v(inp) - v(inn)
vidle idle 0 %.6g
xmain vdd vss rect det vss ibm pkdet
xrep vdd vss idle rep vss ibp pkdet" $rect_idle $rect_idle]
    lassign [carrier_run detector "both detectors on a sine at rect" ".include $netlist" $detectors {} \
        $::crests "v(det) v(rep)"] ::detector_steps
    set passing $::parameters
    foreach {key value} [list gain 1.0 offset -1.0 knee 1e-3 swing_max 1e3 c_rect 1e-18] {
        dict set passing $key $value
    }
    set kept $::parameters
    set ::parameters $passing
    set ::detector_runs 0
    set ::ut $ut
    set ::stack_rest [dict create current $::i_ref volt [model::stack_volt $stack $::i_ref $ut] \
        r_stack [dict get $::parameters r_stack]]
    set fit [model::least_squares detector_residuals [list [expr {log([dict get $stack n])}]] {0.02} \
        $::detector_passes]
    set ::parameters $kept
    lassign [dict get $fit parameters] log_n
    foreach {key value} [model::stack_through $::stack_rest [dict get $stack i_spec] [expr {exp($log_n)}] $ut] {
        dict set ::parameters $key $value
    }
    set detector_fit_steps {}
    foreach residual [dict get $fit residuals] wanted $::detector_steps {
        lappend detector_fit_steps [expr {$wanted * exp($residual)}]
    }
    set detector_error [model::step_error $detector_fit_steps $::detector_steps]

    # law fit, started from the small-signal gain at a centred knee of one UT and no compression
    set ::law_runs 0
    set fit [model::least_squares law_residuals [list [expr {log(2 * $small_gain)}] 0.0 \
        [expr {log($::knee_start * $ut)}] [expr {log($::limit_start)}]] {0.02 0.3e-3 0.05 0.03} $::law_passes]
    lassign [dict get $fit parameters] log_gain offset log_knee log_limit
    set law [dict create gain [expr {exp($log_gain)}] offset $offset knee [expr {exp($log_knee)}] \
        limit [expr {exp($log_limit)}]]
    dict set ::parameters gain [dict get $law gain]
    dict set ::parameters offset $offset
    dict set ::parameters knee [dict get $law knee]
    dict set ::parameters swing_max [dict get $law limit]
    set law_steps {}
    foreach residual [dict get $fit residuals] wanted $sweep_steps {
        lappend law_steps [expr {$wanted * exp($residual)}]
    }
    set sweep_error [model::step_error $law_steps $sweep_steps]

    # model against transistors at each level
    lassign [carrier_run levels "rectifier and both detectors at the level amplitudes" ".include $netlist" \
        $transistors {} $level_amplitudes "v(det) v(rep)"] transistor_steps
    lassign [model_runs model "model at the level amplitudes" $level_amplitudes [list $::parameters]] model_steps
    set table [ook::read_table model.txt]
    set zero_model [ook::mean [ook::column $table time] [ook::column $table v(rep)] [expr {$::rest - $::span}] \
        $::rest]
    set error [model::step_error $model_steps $transistor_steps]

    foreach entry $plan transistor $transistor_steps modelled $model_steps {
        lassign $entry level setting amplitude
        puts [format "level %g dBm at the %s dB setting: %.1f mV at the pins, step %.2f mV, model %.2f mV, %+.2f dB" \
            $level $setting [expr {$amplitude * 1e3}] [expr {$transistor * 1e3}] [expr {$modelled * 1e3}] \
            [expr {20 * log10($modelled / $transistor)}]]
    }
    foreach amplitude $sweep step $sweep_steps modelled $law_steps crest $sweep_crests {
        puts [format "sweep %.1f mV at the pins: step %.2f mV, model %.2f mV, rect crest %.1f mV, model %.1f mV" \
            [expr {$amplitude * 1e3}] [expr {$step * 1e3}] [expr {$modelled * 1e3}] [expr {$crest * 1e3}] \
            [expr {[model::rect_crest $law $tau_rect $amplitude] * 1e3}]]
    }

    # storage-capacitor window at the weakest level
    set crest_low [model::rect_crest $law $tau_rect [lindex $level_amplitudes 0]]
    set rc_ripple [model::ripple_rc [dict get $with_diode m] $ut $crest_low]
    set rc_ripple_follower [model::ripple_rc [dict get $follower m] $ut $crest_low]

    # the fitted card for the model chain of the long records
    set handle [open model_card.spice w]
    puts $handle "* written by benches/model.tcl at corner $::env(SIGNOFF_CORNER)"
    puts $handle [model_card pkdet_fit $::parameters]
    close $handle

    set worst [lindex $plan [dict get $error index]]
    puts "gain_40_db = [format %.3f [dict get $gains 40]]"
    puts "gain_20_db = [format %.3f [dict get $gains 20]]"
    puts "gain_0_db = [format %.3f [dict get $gains 0]]"
    print_ideality $follower $with_diode
    puts "v_ref_mv = [format %.2f [expr {[dict get $with_diode v_ref] * 1e3}]]"
    puts "stack_n = [format %.4f [dict get $stack n]]"
    puts "stack_i_spec_ua = [format %.4f [expr {[dict get $stack i_spec] * 1e6}]]"
    puts "stack_v_th_mv = [format %.2f [expr {[dict get $stack v_th] * 1e3}]]"
    puts "stack_r_kohm = [format %.4f [expr {[dict get $stack r_stack] * 1e-3}]]"
    puts "stack_rms_mv = [format %.3f [expr {[dict get $stack rms] * 1e3}]]"
    puts "carrier_n = [format %.4f [dict get $::parameters n_stack]]"
    puts "carrier_v_th_mv = [format %.2f [expr {[dict get $::parameters v_th] * 1e3}]]"
    puts "detector_err_db = [format %.4f [dict get $detector_error error_db]]"
    puts "r_dis_kohm = [format %.4f [expr {$r_dis * 1e-3}]]"
    puts "rc_ns = [format %.4f [expr {$rc * 1e9}]]"
    puts "c_store_pf = [format %.4f [expr {$rc / $r_dis * 1e12}]]"
    puts "i_sink_ua = [format %.4f [expr {[dict get $sink i_sink] * 1e6}]]"
    puts "v_sink_mv = [format %.2f [expr {[dict get $sink v_sink] * 1e3}]]"
    puts "rect_idle_mv = [format %.2f [expr {$rect_idle * 1e3}]]"
    puts "r_rect_kohm = [format %.4f [expr {$r_rect * 1e-3}]]"
    puts "c_rect_pf = [format %.4f [expr {$capacitance * 1e12}]]"
    puts "tau_rect_ns = [format %.4f [expr {$tau_rect * 1e9}]]"
    puts "rect_gain = [format %.4f $rect_gain]"
    puts "small_gain = [format %.4f $small_gain]"
    puts "zero_mv = [format %.2f [expr {$zero * 1e3}]]"
    puts "zero_model_mv = [format %.2f [expr {$zero_model * 1e3}]]"
    puts "law_gain = [format %.4f [dict get $law gain]]"
    puts "law_offset_mv = [format %.3f [expr {[dict get $law offset] * 1e3}]]"
    puts "law_knee_mv = [format %.3f [expr {[dict get $law knee] * 1e3}]]"
    puts "law_limit_mv = [format %.1f [expr {[dict get $law limit] * 1e3}]]"
    puts "sweep_err_db = [format %.4f [dict get $sweep_error error_db]]"
    puts "ut_mv = [format %.4f [expr {$ut * 1e3}]]"
    puts "crest_low_mv = [format %.2f [expr {$crest_low * 1e3}]]"
    puts "rc_ripple_ns = [format %.4f [expr {$rc_ripple * 1e9}]]"
    puts "rc_ripple_follower_ns = [format %.4f [expr {$rc_ripple_follower * 1e9}]]"
    puts "rc_fall_ns = [format %.4f [expr {[model::fall_rc $::fall_limit] * 1e9}]]"
    puts "rc_ripple_margin_ns = [format %.4f [expr {($rc - $rc_ripple) * 1e9}]]"
    puts "worst_level_dbm = [lindex $worst 0]"
    puts "worst_setting_db = [lindex $worst 1]"
    puts "step_err_db = [format %.4f [dict get $error error_db]]"
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
