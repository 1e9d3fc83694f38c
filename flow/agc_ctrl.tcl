# agc_ctrl through the stock OpenROAD flow on sky130hd, and its figures from the flow's own reports
#
# usage: tclsh flow/agc_ctrl.tcl

source [file join [file dirname [info script]] reports.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) orfs]
} else {
    set work [file join $root build flow]
}

# a fresh run, because the stock makefile does not see every change of the configuration
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set log [file join $work flow.log]
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        PROJECT_ROOT=$root NUM_CORES=2 finish >& $log
}]} {
    puts stderr "the flow failed, see $log"
    exit 1
}

set run [file join sky130hd agc_ctrl base]
set reports [file join $work reports $run]
set logs [file join $work logs $run]
set results [file join $work results $run]
if {[catch {
    set cells [flow::cells [flow::read [file join $reports synth_stat.txt]]]
    set route_log [flow::read [file join $logs 5_2_route.log]]
    set violations [expr {[flow::route_violations $route_log [flow::read [file join $reports 5_route_drc.rpt]]]
                          + [flow::antenna_violations $route_log]}]
    set derate [flow::derate_pct [flow::read [file join $results 6_final.sdc]]]
    set slack_report [flow::read [file join $reports 6_corner_slack.rpt]]
    set slow [flow::worst_slack $slack_report slow]
    set fast [flow::worst_slack $slack_report fast]
} message]} {
    puts stderr "flow reports: $message"
    exit 1
}

puts "$cells cells after synthesis"
puts "route_violations = $violations"
puts "derate_pct = $derate"
puts "worst_slack_slow_ns = $slow"
puts "worst_slack_fast_ns = $fast"
