package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root flow reports.tcl]

proc fixture {name} {
    return [flow::read [file join $::here fixtures $name]]
}
proc case {name} {
    return [flow::read [file join $::here cases $name]]
}

# worst slack at each corner, hold and setup paths both
test slack-slow {the slow corner's worst slack is its worst hold path} {
    flow::worst_slack [fixture flow_corner_slack.rpt] slow
} 0.3632
test slack-fast {the fast corner's worst slack is read from its own section} {
    flow::worst_slack [fixture flow_corner_slack.rpt] fast
} 0.1512
test slack-violated {a violated hold path is the worst slack and stays negative} {
    flow::worst_slack [case flow_slack_hold_violated.rpt] fast
} -0.0500
test slack-violated-other-corner {a violation at the fast corner leaves the slow corner alone} {
    flow::worst_slack [case flow_slack_hold_violated.rpt] slow
} 0.3632
test slack-setup-worst {a setup path below every hold path is the worst slack} {
    flow::worst_slack [case flow_slack_setup_worst.rpt] slow
} 0.0100
test slack-swapped {sections named the other way round give each other's figures} {
    list [flow::worst_slack [case flow_slack_swapped.rpt] slow] [flow::worst_slack [case flow_slack_swapped.rpt] fast]
} {0.1512 0.3632}
test slack-no-corner {a corner that is not in the report fails} -body {
    flow::worst_slack [case flow_slack_no_fast.rpt] fast
} -returnCodes error -result "corner fast appears 0 times"
test slack-no-hold {a corner without hold paths fails} -body {
    flow::worst_slack [case flow_slack_no_hold.rpt] slow
} -returnCodes error -result "no min path in corner slow"
test slack-garbled {a slack that is not a number fails} -body {
    flow::worst_slack [case flow_slack_garbled.rpt] slow
} -returnCodes error -result "slack '0.36.32' in corner slow is not a number"
test slack-mismarked {a negative slack marked as met fails} -body {
    flow::worst_slack [case flow_slack_mismarked.rpt] slow
} -returnCodes error -result "slack -0.3632 marked MET in corner slow"
test slack-empty {an empty report fails} -body {
    flow::worst_slack "" slow
} -returnCodes error -result "corner slow appears 0 times"

# routing
test route-clean {the run's routing log and its empty report give no violation} {
    flow::route_violations [fixture flow_route.log] [fixture flow_route_drc.rpt]
} 0
test route-counted {the last count of the log, matched by the report, is the figure} {
    flow::route_violations [case flow_route_3.log] [case flow_route_drc_3.rpt]
} 3
test route-report-disagrees {a report that lists fewer violations than the log fails} -body {
    flow::route_violations [case flow_route_3.log] [fixture flow_route_drc.rpt]
} -returnCodes error -result "the routing log ends with 3 violations and its report lists 0"
test route-unfinished {a log without the end of detailed routing fails} -body {
    flow::route_violations [case flow_route_unfinished.log] [fixture flow_route_drc.rpt]
} -returnCodes error -result "detailed routing did not complete"
test route-empty {an empty log fails} -body {
    flow::route_violations "" ""
} -returnCodes error -result "detailed routing did not complete"
test antenna-clean {the run's last antenna check found nothing} {
    flow::antenna_violations [fixture flow_route.log]
} 0
test antenna-last {the last antenna check counts, not the first} {
    flow::antenna_violations [case flow_route_antenna.log]
} 2
test antenna-missing {a log without an antenna check fails} -body {
    flow::antenna_violations "\[INFO DRT-0198\] Complete detail routing."
} -returnCodes error -result "no antenna check in the routing log"

# derate in the written constraints
test derate-run {the run's constraints derate by 5 %} {
    flow::derate_pct [fixture flow_final.sdc]
} 5.00
test derate-3 {a 3 % derate reads as 3} {
    flow::derate_pct [case flow_sdc_3pct.sdc]
} 3.00
test derate-late-only {constraints without an early derate fail} -body {
    flow::derate_pct [case flow_sdc_late_only.sdc]
} -returnCodes error -result "no early derate on cells"
test derate-cells-only {an early derate on cells alone leaves the nets out and fails} -body {
    flow::derate_pct [case flow_sdc_cells_only.sdc]
} -returnCodes error -result "no early derate on nets"
test derate-garbled {a derate that is not a number fails} -body {
    flow::derate_pct [case flow_sdc_garbled.sdc]
} -returnCodes error -result "unread derate: set_timing_derate -late 1.05OO"

# cells and files
test cells-run {the run's synthesis gave 131 cells} {
    flow::cells [fixture flow_synth_stat.txt]
} 131
test cells-missing {statistics without a cell count fail} -body {
    flow::cells [fixture flow_route.log]
} -returnCodes error -result "no cell count in the synthesis statistics"
test report-missing {a missing report fails} -body {
    flow::read [file join $here cases no_such_report.rpt]
} -returnCodes error -match glob -result "no report *no_such_report.rpt"

cleanupTests
