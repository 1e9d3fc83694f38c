# figures of the flow's own reports for agc_ctrl

namespace eval flow {}

proc flow::read {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

# worst slack of one corner in the report that corner_slack.tcl writes, hold (min) and setup (max) paths both
proc flow::worst_slack {text corner} {
    set sections 0
    set inside 0
    set path_type {}
    set types {}
    set worst {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^corner (\S+)$} $line -> name]} {
            set inside [expr {$name eq $corner}]
            incr sections $inside
            set path_type {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^Path Type: (\S+)$} $line -> path_type]} {
            if {$path_type ni {min max}} {
                error "path type '$path_type' in corner $corner"
            }
            continue
        }
        if {[regexp {^(\S+)\s+slack \((\S+)\)$} $line -> value state]} {
            if {![string is double -strict $value]} {
                error "slack '$value' in corner $corner is not a number"
            }
            if {$path_type eq {}} {
                error "slack $value in corner $corner has no path type"
            }
            if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value >= 0) \
                    || $state ni {MET VIOLATED}} {
                error "slack $value marked $state in corner $corner"
            }
            dict set types $path_type 1
            if {$worst eq {} || $value < $worst} {
                set worst $value
            }
            set path_type {}
        } elseif {[string match "*slack*" $line] && ![string match "*slack_*" $line]} {
            error "unread slack line in corner $corner: $line"
        }
    }
    if {$sections != 1} {
        error "corner $corner appears $sections times"
    }
    foreach type {min max} {
        if {![dict exists $types $type]} {
            error "no $type path in corner $corner"
        }
    }
    return $worst
}

# violations left by the detailed router, from its log, checked against its report
proc flow::route_violations {log report} {
    if {![regexp {\[INFO DRT-0198\] Complete detail routing} $log]} {
        error "detailed routing did not complete"
    }
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $log]
    if {[llength $counts] == 0} {
        error "no violation count in the routing log"
    }
    set count [scan [lindex $counts end] %d]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "the routing log ends with $count violations and its report lists $listed"
    }
    return $count
}

# antenna violations of the last antenna check in the routing log
proc flow::antenna_violations {log} {
    set nets [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations\.} $log]
    set pins [regexp -all -inline {\[INFO ANT-0001\] Found (\d+) pin violations\.} $log]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "no antenna check in the routing log"
    }
    return [expr {[scan [lindex $nets end] %d] + [scan [lindex $pins end] %d]}]
}

# smallest derate in percent that the written SDC applies early and late to both cells and nets
proc flow::derate_pct {sdc} {
    set lowest {}
    foreach side {early late} {
        foreach kind {cell net} {
            set found($side,$kind) 0
        }
    }
    foreach line [split $sdc "\n"] {
        if {![regexp {^\s*set_timing_derate\s+(.*)$} $line -> options]} {
            continue
        }
        set kinds {}
        set side {}
        set value {}
        foreach word $options {
            switch -- $word {
                -early - -late {
                    set side [string range $word 1 end]
                }
                -cell_delay {
                    lappend kinds cell
                }
                -net_delay {
                    lappend kinds net
                }
                -data - -clock - -rise - -fall {
                }
                default {
                    if {$value ne {} || ![string is double -strict $word]} {
                        error "unread derate: $line"
                    }
                    set value $word
                }
            }
        }
        if {$side eq {} || $value eq {}} {
            error "unread derate: $line"
        }
        if {[llength $kinds] == 0} {
            set kinds {cell net}
        }
        set percent [expr {$side eq "early" ? (1.0 - $value) * 100.0 : ($value - 1.0) * 100.0}]
        foreach kind $kinds {
            if {!$found($side,$kind) || $percent < $derate($side,$kind)} {
                set derate($side,$kind) $percent
            }
            set found($side,$kind) 1
        }
    }
    foreach side {early late} {
        foreach kind {cell net} {
            if {!$found($side,$kind)} {
                error "no $side derate on ${kind}s"
            }
            if {$lowest eq {} || $derate($side,$kind) < $lowest} {
                set lowest $derate($side,$kind)
            }
        }
    }
    return [format %.2f $lowest]
}

# cells after synthesis
proc flow::cells {stat} {
    if {![regexp -line {^\s*(\d+)\s+\S+\s+cells\s*$} $stat -> count]} {
        error "no cell count in the synthesis statistics"
    }
    return $count
}
