* The cells of bench link
* ook_core, extracted by Magic
.subckt ook_core vdd vss
.ends
