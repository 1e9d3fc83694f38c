* The cells of bench offset
* ook_core, extracted by Magic
.subckt ook_core vdd vss
.ends
