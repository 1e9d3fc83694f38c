* a small extracted netlist
.subckt top inp gp rect vss
X1 rect gp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
Cw0 gp vss 3e-15
Cw1 rect gp 4e-15
Cw2 inp gp 2f
Cw3 gp inp 3e-15
Cw4 rect vss 3e-15
.ends top
