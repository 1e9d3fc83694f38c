v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=lo}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ib}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cinp model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l9 lab=gp}
C {devices/lab_pin.sym} 200 30 0 0 {name=l10 lab=inp}
T {input coupling, large against the gate} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=Cinn model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l11 lab=gn}
C {devices/lab_pin.sym} 440 30 0 0 {name=l12 lab=inn}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 0 0 0 {name=Rap
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l13 lab=mp}
C {devices/lab_pin.sym} 680 30 0 0 {name=l14 lab=outn}
C {devices/lab_pin.sym} 660 0 0 0 {name=l15 lab=vss}
T {offset loop, cf keeps its miller feedback off the stage 1 output} 620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 0 0 0 {name=Ran
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l16 lab=mn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 900 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 0 0 0 {name=Cfp model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l19 lab=mp}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l20 lab=vss}
T {second loop pole, above the gate pole} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=Cfn model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l21 lab=mn}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 0 0 0 {name=Rbp
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l23 lab=gp}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l24 lab=mp}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l25 lab=vss}
T {isolates cf from the gate} 1580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 0 0 0 {name=Rbn
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l26 lab=gn}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l27 lab=mn}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 200 0 0 {name=Rup1
L=26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 200 230 0 0 {name=l30 lab=gp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l31 lab=vss}
T {lifts the gates by a third of the load drop for tail headroom} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 200 0 0 {name=Rup2
L=26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 170 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 440 230 0 0 {name=l33 lab=gn}
C {devices/lab_pin.sym} 420 200 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=M1
W=85
L=0.25
nf=17
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 660 200 0 0 {name=l36 lab=gp}
C {devices/lab_pin.sym} 700 230 0 0 {name=l37 lab=sp}
C {devices/lab_pin.sym} 700 200 0 0 {name=l38 lab=vss}
T {0.48 ma a side, above the core density for bandwidth} 620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=M2
W=85
L=0.25
nf=17
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 900 200 0 0 {name=l40 lab=gn}
C {devices/lab_pin.sym} 940 230 0 0 {name=l41 lab=sn}
C {devices/lab_pin.sym} 940 200 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 200 0 0 {name=RL1
L=9.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l44 lab=outn}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l45 lab=vss}
T {res_high_po like the bias core, so gm times rl holds over corners} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 200 0 0 {name=RL2
L=9.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l47 lab=outp}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=Mneup
W=65
L=0.25
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1660 170 0 0 {name=l49 lab=gp}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l50 lab=outp}
C {devices/lab_pin.sym} 1660 230 0 0 {name=l51 lab=gp}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l52 lab=vss}
T {gate on the output keeps the channel off, overlap caps track cgd} 1580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=Mneun
W=65
L=0.25
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l53 lab=gn}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l54 lab=outn}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l55 lab=gn}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Mdio
W=2.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l57 lab=ib}
C {devices/lab_pin.sym} 180 400 0 0 {name=l58 lab=ib}
C {devices/lab_pin.sym} 220 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l60 lab=vss}
T {ib diode, tail ratio sets the side current} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 400 0 0 {name=Mt1
W=110
L=0.5
nf=22
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 0 {name=l61 lab=sp}
C {devices/lab_pin.sym} 420 400 0 0 {name=l62 lab=ib}
C {devices/lab_pin.sym} 460 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 460 400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=Mt2
W=110
L=0.5
nf=22
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=l65 lab=sn}
C {devices/lab_pin.sym} 660 400 0 0 {name=l66 lab=ib}
C {devices/lab_pin.sym} 700 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 700 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 400 0 0 {name=Rdeg
L=17.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 370 0 0 {name=l69 lab=sp}
C {devices/lab_pin.sym} 920 430 0 0 {name=l70 lab=sn}
C {devices/lab_pin.sym} 900 400 0 0 {name=l71 lab=vss}
T {20 db step with the pair gm} 860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 400 0 0 {name=Msw
W=55
L=0.15
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l72 lab=sp}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l73 lab=lob}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l74 lab=sn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l75 lab=vss}
T {on for high gain, ron under 1/gm} 1100 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Minvn
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l76 lab=lob}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l77 lab=lo}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 400 0 0 {name=Minvp
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1660 430 0 0 {name=l80 lab=lob}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l81 lab=lo}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l83 lab=vdd}
C {devices/capa.sym} 0 800 0 0 {name=Cw1
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 0 770 0 0 {name=lwCw11 sel=true lab=outp}
C {devices/lab_pin.sym} 0 830 0 0 {name=lwCw12 sel=true lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 200 770 0 0 {name=lwCw21 sel=true lab=outn}
C {devices/lab_pin.sym} 200 830 0 0 {name=lwCw22 sel=true lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 400 770 0 0 {name=lwCw31 sel=true lab=sp}
C {devices/lab_pin.sym} 400 830 0 0 {name=lwCw32 sel=true lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 600 770 0 0 {name=lwCw41 sel=true lab=sn}
C {devices/lab_pin.sym} 600 830 0 0 {name=lwCw42 sel=true lab=vss}
C {devices/capa.sym} 800 800 0 0 {name=Cw5
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 800 770 0 0 {name=lwCw51 sel=true lab=gp}
C {devices/lab_pin.sym} 800 830 0 0 {name=lwCw52 sel=true lab=vss}
C {devices/capa.sym} 1000 800 0 0 {name=Cw6
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1000 770 0 0 {name=lwCw61 sel=true lab=gn}
C {devices/lab_pin.sym} 1000 830 0 0 {name=lwCw62 sel=true lab=vss}
