v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=zb}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 sel=true lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sel=true lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 sel=true lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 sel=true lab=vss}
T {diode takes ib} 40 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
W=0.5
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 sel=true lab=hold}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sel=true lab=ib}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 sel=true lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 sel=true lab=vss}
T {idle sink, ib / 20} 340 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=M3
W=60
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l15 sel=true lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l16 sel=true lab=in}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l17 sel=true lab=hold}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l18 sel=true lab=vss}
T {lvt follower, weak inversion at idle} 640 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 sel=true lab=hold}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 sel=true lab=vss}
T {storage, rc near 6.5 ns with the second pole} 920 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R1
L=5.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l21 sel=true lab=hold}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l22 sel=true lab=zb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l23 sel=true lab=vss}
T {discharge to zb} 1220 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R2
L=4.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l24 sel=true lab=hold}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l25 sel=true lab=out}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 sel=true lab=vss}
T {second pole near 1 ns filters the ripple} 1520 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l27 sel=true lab=out}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l28 sel=true lab=vss}
