# command bench of the detector's offset budget: each MOSFET of rect and of both detectors shifted by its own
# kit threshold sigma, one at a time, with det - rep read at rest, at the -48 dBm swing and at the lower tap's step
#
# usage: signoff sim records/records.toml det_budget --corner tt --out build/records/det_budget

set root [file normalize [pwd]]
source [file join $root benches lib ook.tcl]
source [file join $root benches lib model.tcl]
source [file join $root benches lib budget.tcl]

# the lower tap above zb at tt, from the window ladder of ook_core
set tap_step 35.5e-3

# carrier timing: the runs start from the operating point, so a short rest is enough
set rest 60e-9
set dwell 100e-9
set span 30e-9
set sweep_points 9

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ngspice can report a bad deck and still exit 0, so its log is read too
proc simulate {name text} {
    write_file $name.sp $text
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message (see $name.log)"
    }
    set log [budget::read_text $name.log]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|timestep too small|singular matrix} $line]} {
            error "$name.sp: $line"
        }
    }
    return $log
}

proc template {path substitutions} {
    return [string map $substitutions [budget::read_text [file join $::root $path]]]
}

# the kit's model files, from the header's includes
proc kit_file {header name} {
    foreach line [split [budget::read_text $header] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path] && [file tail $path] eq $name} {
            return $path
        }
    }
    error "the header includes no $name"
}

proc envelope {amplitudes} {
    return [join [model::envelope $amplitudes $::rest $::dwell] ", "]
}

proc windows {count} {
    set ends [list $::rest]
    for {set i 1} {$i <= $count} {incr i} {
        lappend ends [expr {$::rest + $i * $::dwell}]
    }
    return $ends
}

# one transient per shift, each written to its own table; shifts is a list of source, value and table
proc run_block {shifts stop} {
    set lines {}
    foreach {source value table} $shifts {
        if {$source ne {}} {
            lappend lines "alter $source dc=[format %.6g $value]"
        }
        lappend lines "tran 20p [format %.4g $stop] 0 20p" "linearize v(det) v(rep)" "wrdata $table v(det) v(rep)"
        if {$source ne {}} {
            lappend lines "alter $source dc=0"
        }
    }
    return [join $lines \n]
}

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        environment $name
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist [budget::read_text $::env(SIGNOFF_NETLIST)]
    cd $::env(SIGNOFF_DIR)
    write_file .spiceinit "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

    # kit threshold sigma of every device
    set models [budget::read_text [kit_file $header models_fet.spice]]
    set globals [budget::read_text [kit_file $header models_global.spice]]
    set blocks [dict create xrect [budget::subckt $netlist rect] xmain [budget::subckt $netlist pkdet] \
        xrep [budget::subckt $netlist pkdet]]
    set subckt_names [dict create xrect rect_shifted xmain pkdet_main xrep pkdet_rep]
    set sigmas [dict create]
    set devices [dict create]
    set shifted_netlist $netlist
    dict for {instance block} $blocks {
        set names {}
        foreach device [budget::devices $block] {
            lassign $device name drain gate source bulk model w l nf mult
            set parameter [budget::mismatch_parameter $models $model]
            set sigma [budget::threshold_sigma [budget::global_value $globals $parameter] $w $l $mult]
            dict set sigmas $instance.[string tolower $name] $sigma
            dict set devices $instance.[string tolower $name] [list $model $w $l $nf $mult]
            lappend names $name
        }
        set copy [budget::shift_gates $block $names]
        regsub {^(\.subckt\s+)\S+} $copy "\\1[dict get $subckt_names $instance]" copy
        append shifted_netlist \n $copy \n
    }
    write_file shifted.spice $shifted_netlist

    # the -48 dBm swing at the rect pins through the 40 dB setting's gain at 480 MHz
    set log [simulate agc [template benches/model/agc.sp [list @HEADER@ $header \
        @NETLIST@ $::env(SIGNOFF_NETLIST) @ROOT@ $::root]]]
    if {![regexp {(^|\n)gain 40 ([-0-9.e+]+)} $log -> -> gain]} {
        error "agc run printed no gain for the 40 dB setting"
    }
    set swing_m48 [model::pin_amplitude -48 $gain]

    # swing of the lower tap's step, from a sweep below the -48 dBm swing
    set sweep {}
    for {set i 0} {$i < $::sweep_points} {incr i} {
        lappend sweep [expr {0.3 * $swing_m48 * pow(4.0, double($i) / ($::sweep_points - 1))}]
    }
    set ends [windows [llength $sweep]]
    set stop [expr {[lindex $ends end] + 1e-9}]
    simulate sweep [template benches/budget/shift.sp [list @TITLE@ "det_budget: swing sweep, no shift" \
        @HEADER@ $header @NETLIST@ shifted.spice @ENVELOPE@ [envelope $sweep] \
        @RUNS@ [run_block {{} 0 sweep.txt} $stop]]]
    set sweep_steps [lrange [budget::window_steps sweep.txt $ends $::span] 1 end]
    set swing_tap [budget::amplitude_for_step $sweep $sweep_steps $::tap_step]

    # nominal run and one run per shifted device
    set ends [windows 2]
    set stop [expr {[lindex $ends end] + 1e-9}]
    set shifts [list {} 0 nominal.txt]
    dict for {name sigma} $sigmas {
        lassign [split $name .] instance device
        lappend shifts v.$instance.vsh_$device $sigma shift_$name.txt
    }
    simulate shift [template benches/budget/shift.sp [list @TITLE@ "det_budget: one threshold shift a run" \
        @HEADER@ $header @NETLIST@ shifted.spice @ENVELOPE@ [envelope [list $swing_m48 $swing_tap]] \
        @RUNS@ [run_block $shifts $stop]]]

    set rows "budget nominal [join [budget::window_steps nominal.txt $ends $::span]]\n"
    dict for {name sigma} $sigmas {
        append rows "budget $name [join [budget::window_steps shift_$name.txt $ends $::span]]\n"
    }
    write_file rows.txt $rows

    # table and sums
    set nominal_steps [dict get [budget::read_rows rows.txt] nominal]
    set deltas [budget::deltas [budget::read_rows rows.txt] $sigmas]
    set table "device model W L nf sigma_vt_mv rest_mv m48_mv tap_mv\n"
    dict for {name values} $deltas {
        lassign [dict get $devices $name] model w l nf mult
        append table [format "%s %s %s %s %s %.3f %s\n" $name [string map {sky130_fd_pr__ {}} $model] $w $l $nf \
            [expr {1e3 * [dict get $sigmas $name]}] [join [lmap value $values {format %+.3f [expr {1e3 * $value}]}]]]
    }
    lassign [budget::totals $deltas] total_rest total_m48 total_tap
    append table [format "total - - - - - %.3f %.3f %.3f\n" [expr {1e3 * $total_rest}] [expr {1e3 * $total_m48}] \
        [expr {1e3 * $total_tap}]]
    write_file det_budget.txt $table
    puts -nonewline $table

    puts "swing_m48_mv = [format %.3f [expr {1e3 * $swing_m48}]]"
    puts "swing_tap_mv = [format %.3f [expr {1e3 * $swing_tap}]]"
    puts "rest_mv = [format %.3f [expr {1e3 * [lindex $nominal_steps 0]}]]"
    puts "step_m48_mv = [format %.3f [expr {1e3 * [lindex $nominal_steps 1]}]]"
    puts "step_tap_mv = [format %.3f [expr {1e3 * [lindex $nominal_steps 2]}]]"
    puts "det_sigma_rest_mv = [format %.3f [expr {1e3 * $total_rest}]]"
    puts "det_sigma_m48_mv = [format %.3f [expr {1e3 * $total_m48}]]"
    puts "det_sigma_tap_mv = [format %.3f [expr {1e3 * $total_tap}]]"
    puts "det_sigma_mv = [format %.3f [expr {1e3 * max($total_rest, $total_m48, $total_tap)}]]"
}

if {[catch main message]} {
    puts stderr "det_budget: $message"
    exit 1
}
