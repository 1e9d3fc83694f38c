package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools merge_parallel.tcl]

set head {{.subckt top a b g vss}}
set tail {{.ends top}}

proc merged {lines} {
    lindex [merge_parallel [concat $::head $lines $::tail]] 0
}

# known answers
test merge-swapped-fingers {two fingers with drain and source swapped become one device of m=2, each net keeping its area} {
    merged {
        {X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5}
        {X2 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=9 ps=20 w=2 l=0.5}
    }
} [list {.subckt top a b g vss} \
    {X1 a g b vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=4 ps=10 w=2 l=0.5 mult=2 m=2} {.ends top}]
test merge-suffix {a spice suffix is read as its scale} {
    lindex [merged {{X1 a g b vss sky130_fd_pr__pfet_01v8 ad=1k pd=1 as=1 ps=2m w=1 l=1}}] 1
} {X1 a g b vss sky130_fd_pr__pfet_01v8 ad=1000 pd=1 as=1 ps=0.002 w=1 l=1 mult=1 m=1}
test merge-distinct {fingers of another gate, size or model stay apart} {
    llength [merged {
        {X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5}
        {X2 a b b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5}
        {X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5}
        {X4 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l=0.5}
    }]
} 6
test merge-dummy {a device with all four terminals on one net is left out, others are kept} {
    lrange [merge_parallel [concat $head {
        {X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5}
        {X2 vss vss a vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5}
        {Cw0 a b 1e-15}
    } $tail]] 1 2
} {1 1}

# garbled input
test merge-garbled {a transistor line with a parameter that is not a number fails} -body {
    merged {{X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=x as=1 ps=1 w=2 l=0.5}}
} -returnCodes error -match glob -result "*not a number*"
test merge-missing-parameter {a transistor line without its size fails} -body {
    merged {{X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 nf=2}}
} -returnCodes error -match glob -result "*unexpected parameter*"
test merge-no-ends {a netlist without .ends fails} -body {
    merge_parallel {{X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5}}
} -returnCodes error -match glob -result "*no .ends*"

cleanupTests
