# prints the extracted wiring capacitance of named nets, in fF, from the C lines of an extracted netlist
#
# usage: tclsh tools/net_caps.tcl EXTRACTED NET[:OTHER] ...
#
# Every C line that touches a net counts once towards it, whether its other end is ground or another net. With
# NET:OTHER the lines between NET and OTHER are left out, which takes the fringe between the two plates of a
# capacitor off its bottom-plate net, since that fringe is in parallel with the capacitor itself.

source [file join [file dirname [info script]] merge_parallel.tcl]

proc net_caps {lines requests} {
    set wanted {}
    foreach request $requests {
        set parts [split $request :]
        if {[llength $parts] > 2 || [lindex $parts 0] eq {}} {
            error "bad net request '$request'"
        }
        dict set wanted $request [list {*}$parts 0.0 0]
        if {[llength $parts] == 1} {dict set wanted $request [list $request {} 0.0 0]}
    }
    foreach line $lines {
        if {![string match -nocase c* $line]} continue
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] != 4} {
            error "unexpected capacitor line: $line"
        }
        lassign $fields name a b text
        set value [spice_number $text]
        dict for {request entry} $wanted {
            lassign $entry net skip sum count
            if {$net ni [list $a $b] || ($skip ne {} && $skip in [list $a $b])} continue
            dict set wanted $request [list $net $skip [expr {$sum + $value}] [expr {$count + 1}]]
        }
    }
    set result {}
    dict for {request entry} $wanted {
        lassign $entry net skip sum count
        if {$count == 0} {
            error "no capacitance found on net $net"
        }
        dict set result $request [expr {$sum * 1e15}]
    }
    return $result
}

if {[info script] eq $::argv0} {
    set source [lindex $argv 0]
    set requests [lrange $argv 1 end]
    if {$source eq {} || $requests eq {}} {
        puts stderr "usage: tclsh tools/net_caps.tcl EXTRACTED NET\[:OTHER\] ..."
        exit 2
    }
    if {[catch {
        set handle [open $source r]
        set lines [split [read $handle] \n]
        close $handle
        set caps [net_caps $lines $requests]
    } message]} {
        puts stderr "net_caps: $message"
        exit 1
    }
    dict for {request value} $caps {
        puts [format "%s %.1f" $request $value]
    }
}
