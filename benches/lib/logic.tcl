# reading the controller benches' output

namespace eval logic {}

# the count printed once as "name = N" on a line of its own
proc logic::count {text name} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp "^$name\\s*=\\s*(.*)\$" [string trim $line] -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no '$name = N' line"
    }
    if {[llength $values] > 1} {
        error "'$name' printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "'$name = $value' is not a count"
    }
    return [scan $value %d]
}

# lines that report a failed case, an unknown output or an error
proc logic::findings {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^(fail|unknown|error|FATAL|ERROR):} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# runs a tool and returns what it printed; a non-zero exit or a signal is an error
proc logic::run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        regsub {\n?child process exited abnormally$} $output {} output
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[file tail [lindex $args 0]] exited with [lindex $code 2]:\n$output"
        }
        error "[file tail [lindex $args 0]] failed ($code): $output"
    }
    return $output
}
