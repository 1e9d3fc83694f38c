# writes the flow report cases of tests/flow.test into tests/cases, each from an excerpt of a flow run in
# tests/fixtures with one change
#
# usage: tclsh tests/make_flow_cases.tcl

set here [file dirname [file normalize [info script]]]
set fixtures [file join $here fixtures]
set cases [file join $here cases]

proc fixture {name} {
    set handle [open [file join $::fixtures $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# each change must match exactly once, so that a new fixture cannot leave a case unchanged
proc write_changed {name text from to} {
    set first [string first $from $text]
    set count [expr {$first < 0 ? 0 : 1 + ([string first $from $text [expr {$first + 1}]] >= 0)}]
    if {$count != 1} {
        error "$name: '$from' found $count times"
    }
    set changed [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
    set handle [open [file join $::cases $name] w]
    puts -nonewline $handle $changed
    close $handle
}

set slack [fixture flow_corner_slack.rpt]
write_changed flow_slack_hold_violated.rpt $slack "0.1512   slack (MET)" "-0.0500   slack (VIOLATED)"
write_changed flow_slack_setup_worst.rpt $slack "17.4574   slack (MET)" "0.0100   slack (MET)"
write_changed flow_slack_garbled.rpt $slack "0.3632   slack (MET)" "0.36.32   slack (MET)"
write_changed flow_slack_mismarked.rpt $slack "0.3632   slack (MET)" "-0.3632   slack (MET)"
write_changed flow_slack_swapped.rpt [string map {"corner slow" "corner fast" "corner fast" "corner slow"} $slack] \
    "corner fast\n" "corner fast\n"
write_changed flow_slack_no_fast.rpt $slack "corner fast\n" "corner typical\n"
set hold_free [regsub -all {Path Type: min} $slack {Path Type: max}]
write_changed flow_slack_no_hold.rpt $hold_free "corner fast\n" "corner fast\n"

set route [fixture flow_route.log]
write_changed flow_route_3.log $route "Number of violations = 0." "Number of violations = 3."
write_changed flow_route_unfinished.log $route "\[INFO DRT-0198\] Complete detail routing.\n" ""
write_changed flow_route_antenna.log $route "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n\[INFO ANT-0002\] Found 0 net violations." "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n\[INFO ANT-0002\] Found 2 net violations."

set report "violation type: Short\n    srcs: net12 net40\n    bbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer met1\n"
set handle [open [file join $cases flow_route_drc_3.rpt] w]
puts -nonewline $handle [string repeat $report 3]
close $handle

set sdc [fixture flow_final.sdc]
write_changed flow_sdc_3pct.sdc [string map {0.9500 0.9700} $sdc] "1.0500" "1.0300"
write_changed flow_sdc_late_only.sdc $sdc "set_timing_derate -early 0.9500\n" ""
write_changed flow_sdc_cells_only.sdc $sdc "set_timing_derate -early 0.9500" \
    "set_timing_derate -cell_delay -early 0.9500"
write_changed flow_sdc_garbled.sdc $sdc "-late 1.0500" "-late 1.05OO"
