# lvs schematic of the detector block: the leaf netlists without their wire-load estimates, and the
# instances of ook_core that the block holds
lassign $argv out ports
set instances [lrange $argv 2 end]

proc leaf {path} {
    set lines {}
    set f [open $path]
    foreach line [split [read $f] \n] {
        if {[regexp -nocase {^c(w|_)} $line]} continue
        lappend lines $line
    }
    close $f
    return $lines
}

set text [concat [leaf build/xschem/rect.spice] [leaf build/xschem/pkdet.spice]]
lappend text ".subckt ook_det $ports"
set f [open spice/ook_core.spice]
foreach line [split [read $f] \n] {
    if {[lindex $line 0] in $instances} {lappend text $line}
}
close $f
lappend text ".ends ook_det"

set f [open $out w]
puts $f [join $text \n]
close $f
