* The cells of bench slicer
* slicer
.subckt slicer vdd vss
.ends
.subckt sky130_fd_sc_hd__inv_1 A Y
.ends
* bias
.subckt bias vdd vss
.ends
