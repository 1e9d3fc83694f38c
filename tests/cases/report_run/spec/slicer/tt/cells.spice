* The cells of bench slicer
* slicer
.subckt slicer vdd vss
.ends
