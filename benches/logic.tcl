# controller bench and reset test in Icarus
#
# usage: tclsh benches/logic.tcl

source [file join [file dirname [info script]] lib logic.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

set figures {}
set settling {}
foreach {top name} {logic_bench failures logic_reset unknown_outputs} {
    set program [file join $folder $top.vvp]
    set sources [list [file join $root rtl agc_ctrl.sv] [file join $root rtl bench $top.sv]]
    if {[catch {
        logic::run iverilog -g2012 -Wall -o $program {*}$sources
        set output [logic::run vvp -n $program]
        set handle [open [file join $folder $top.log] w]
        puts -nonewline $handle $output
        close $handle
        foreach line [logic::findings $output] {
            puts $line
        }
        foreach line [split $output "\n"] {
            if {[string match "chain c*: -48 to -8 dBm*" $line]} {
                lappend settling $line
            }
        }
        lappend figures $name [logic::count $output $name]
    } message]} {
        puts stderr "$top: $message"
        exit 1
    }
}

foreach line $settling {
    puts $line
}

foreach {name value} $figures {
    puts "$name = $value"
}
