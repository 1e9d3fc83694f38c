# writes the extracted-netlist cases of tools/net_caps.tcl into tests/cases
#
# usage: tclsh tests/make_net_cases.tcl

set cases [file join [file dirname [info script]] cases]

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# gp carries 3 + 4 + 5 fF, 2 fF of it to the other plate inp written with a suffix; rect only 7 fF
write_lines [file join $cases net_caps_good.spice] {
    {* a small extracted netlist}
    {.subckt top inp gp rect vss}
    {X1 rect gp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15}
    {Cw0 gp vss 3e-15}
    {Cw1 rect gp 4e-15}
    {Cw2 inp gp 2f}
    {Cw3 gp inp 3e-15}
    {Cw4 rect vss 3e-15}
    {.ends top}
}

# a capacitor line with its value cut off
write_lines [file join $cases net_caps_garbled.spice] {
    {.subckt top gp vss}
    {Cw0 gp vss 3e-15}
    {Cw1 gp vss}
    {.ends top}
}
