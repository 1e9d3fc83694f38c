.subckt top gp vss
Cw0 gp vss 3e-15
Cw1 gp vss
.ends top
