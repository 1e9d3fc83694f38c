* block
.subckt cell vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 mult=1 m=1
XM2 out bias vdd vdd sky130_fd_pr__pfet_01v8 L=0.15
+ W=40 nf=4 mult=1 m=1
XR1 out vss vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
.ends
