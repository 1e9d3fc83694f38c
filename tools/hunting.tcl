# hunting record: ook_rx 0.5 dB above the 40 dB setting's upper trip at ss_cold for 10 us of prbs
#
# usage: tclsh tools/hunting.tcl OUTDIR

set out [lindex $argv 0]
if {$out eq {}} {
    puts stderr "usage: tclsh tools/hunting.tcl OUTDIR"
    exit 2
}
set corner ss_cold

# upper trip from the hi40 ramp at the same corner
exec signoff sim signoff/ook.toml hi40 --corner $corner --samples 0 -j 1 --out [file join $out hi40] >@ stdout 2>@ stderr
set log [file join $out hi40 spec hi40 $corner run.log]
set handle [open $log r]
set text [read $handle]
close $handle
if {![regexp {trip_dbm = (-?[0-9.eE+-]+)} $text -> trip]} {
    error "hi40 found no upper trip at $corner (see $log)"
}
set level [format %.2f [expr {$trip + 0.5}]]
puts "upper trip $trip dBm, hunting run at $level dBm"

exec signoff sim records/records.toml long_prbs --corner $corner --samples 0 -j 1 --at level_dbm=$level \
    --out [file join $out long_prbs] >@ stdout 2>@ stderr
