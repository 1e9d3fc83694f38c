# lvs schematic of a drawn block or of the whole core: netlists without their wire-load estimates, and
# optionally a cell that holds the named instances of ook_core
#
# usage: tclsh layout/block_netlist.tcl OUTPUT LEAVES [CELL PORTS INSTANCE...]

lassign $argv output leaves cell ports
set instances [lrange $argv 4 end]

# cards with their continuation lines joined
proc cards {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

set text {}
foreach leaf $leaves {
    foreach card [cards $leaf] {
        if {[regexp -nocase {^c(w|_)} $card]} continue
        lappend text $card
    }
}

if {$cell ne {}} {
    lappend text ".subckt $cell $ports"
    set found {}
    foreach card [cards spice/ook_core.spice] {
        if {[lindex $card 0] in $instances} {
            lappend text $card
            lappend found [lindex $card 0]
        }
    }
    foreach name $instances {
        if {$name ni $found} {
            puts stderr "$name is not in spice/ook_core.spice"
            exit 1
        }
    }
    lappend text ".ends $cell"
}

# an ideal capacitor left in would fail lvs
if {[regexp -line -nocase {^c\S*\s} [join $text \n]]} {
    puts stderr "an ideal capacitor is left in $output"
    exit 1
}
file mkdir [file dirname $output]
set f [open $output w]
puts $f [join $text \n]
close $f
