# long records on the model chain: at each corner the model bench gives the detector's card and the stage gains,
# then the chain runs from reset at every 0.5 dB and through the 100 us level record
#
# usage: tclsh tools/model_records.tcl OUTDIR ?CORNERS? ?JOBS?

set out [lindex $argv 0]
if {$out eq {}} {
    puts stderr "usage: tclsh tools/model_records.tcl OUTDIR ?CORNERS? ?JOBS?"
    exit 2
}
set corners [expr {[llength $argv] > 1 ? [split [lindex $argv 1] ,] : {tt ss_cold ff_hot}}]
set jobs [expr {[llength $argv] > 2 ? [lindex $argv 2] : 6}]
set params build/records/model_params.spice

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a record that misses its rows still counts, so only a run that leaves no figures stops the corner
proc record {args} {
    if {[catch {exec signoff sim {*}$args >@ stdout 2>@ stderr} message]} {
        puts "signoff sim $args: $message"
    }
}

foreach corner $corners {
    set bench [file join $out model_$corner]
    # signoff sim exits 1 when a row of the model bench is missed (model_step is open at ss_cold and ff_hot), so
    # the bench's own log decides: the folder is emptied first, and the log must exist and hold every gain and the
    # card read below
    file delete -force $bench
    record signoff/ook.toml model --corner $corner --out $bench
    set folder [file join $bench spec model $corner]
    set log [read_file [file join $folder command.log]]
    set gains {}
    foreach setting {40 20 0} {
        if {![regexp "gain_${setting}_db = (-?\[0-9.\]+)" $log -> value]} {
            error "model bench at $corner printed no gain_${setting}_db"
        }
        lappend gains [expr {pow(10, $value / 20.0)}]
    }
    lassign $gains gain40 gain20 gain0

    # the stages share the 40 dB setting's gain, stage 1 takes the first step and stage 2 the second
    set gain1_hi [expr {sqrt($gain40)}]
    set gain2_hi $gain1_hi
    set gain1_lo [expr {$gain20 / $gain2_hi}]
    set gain2_lo [expr {$gain0 / $gain1_lo}]

    file mkdir [file dirname $params]
    set handle [open $params w]
    puts $handle "* written by tools/model_records.tcl from the model bench at $corner"
    puts $handle [format ".param gain1_hi=%.5g gain1_lo=%.5g gain2_hi=%.5g gain2_lo=%.5g" \
        $gain1_hi $gain1_lo $gain2_hi $gain2_lo]
    puts $handle [string trim [read_file [file join $folder model_card.spice]]]
    close $handle

    record records/records.toml model_acquire --corner $corner --samples 0 -j $jobs \
        --out [file join $out acquire_$corner]
    record records/records.toml model_levels --corner $corner --samples 0 --out [file join $out levels_$corner]
}
