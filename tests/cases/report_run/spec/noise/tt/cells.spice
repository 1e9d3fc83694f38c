* The cells of bench noise
* ook_core, extracted by Magic
.subckt ook_core vdd vss
.ends
