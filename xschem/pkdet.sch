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
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ret}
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
W=4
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
T {idle sink, 0.4 x ib} 340 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=M3
W=120
L=0.15
nf=12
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
C {devices/lab_pin.sym} 620 -570 0 0 {name=l17 sel=true lab=stack}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l18 sel=true lab=vss}
T {lvt follower, w held down by its load on rect} 640 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -300 0 0 {name=M4
W=60
L=0.9
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l19 sel=true lab=stack}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l20 sel=true lab=stack}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l21 sel=true lab=hold}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l22 sel=true lab=vss}
T {native diode adds its own slope with little drop, l 0.9 gives more slope than l 0.5} 640 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l23 sel=true lab=hold}
C {devices/lab_pin.sym} 900 30 0 0 {name=l24 sel=true lab=vss}
T {storage, the stack node adds about as much again} 920 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R1
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l25 sel=true lab=hold}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l26 sel=true lab=ret}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 sel=true lab=vss}
T {discharge to zb} 1220 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R2
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l28 sel=true lab=hold}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l29 sel=true lab=filt}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l30 sel=true lab=vss}
T {second pole near 1 ns filters the ripple at the weakest level; each step of it adds to the fall at ss_cold} 1520 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l31 sel=true lab=filt}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l32 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=R3
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l33 sel=true lab=filt}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l34 sel=true lab=out}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l35 sel=true lab=vss}
T {third pole on the wiring of out alone, about 66 fF on det and 82 fF on rep extracted} 2120 20 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 600 0 0 {name=Cw4
m=1
value=66f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 600 570 0 0 {name=lwCw41 sel=true lab=out}
C {devices/lab_pin.sym} 600 630 0 0 {name=lwCw42 sel=true lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=Cw1
m=1
value=34f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 0 570 0 0 {name=lwCw11 sel=true lab=stack}
C {devices/lab_pin.sym} 0 630 0 0 {name=lwCw12 sel=true lab=vss}
C {devices/capa.sym} 200 600 0 0 {name=Cw2
m=1
value=24f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 200 570 0 0 {name=lwCw21 sel=true lab=hold}
C {devices/lab_pin.sym} 200 630 0 0 {name=lwCw22 sel=true lab=vss}
C {devices/capa.sym} 400 600 0 0 {name=Cw3
m=1
value=13f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 400 570 0 0 {name=lwCw31 sel=true lab=filt}
C {devices/lab_pin.sym} 400 630 0 0 {name=lwCw32 sel=true lab=vss}
