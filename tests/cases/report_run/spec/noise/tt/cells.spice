* The cells of bench noise
* ook_core, extracted by the project
* ook_core
.subckt ook_core vdd vss
.ends
