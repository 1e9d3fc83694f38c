v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=iw}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ib_agc1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_agc2}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ib_rect}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ib_det}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=ib_rep}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=ib_hold}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=ib_buf}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=ib_sd}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=ib_sh}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=ib_sl}
T {beta multiplier, k = 4} 140 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M1
W=2.5
L=0.25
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
C {devices/lab_pin.sym} 460 -30 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=nb}
C {devices/lab_pin.sym} 460 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 460 0 0 0 {name=l18 lab=vss}
T {reference device, same density as the agc pairs} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M2a
W=2.5
L=0.25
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
C {devices/lab_pin.sym} 700 -30 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 660 0 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} 700 30 0 0 {name=l21 lab=ns}
C {devices/lab_pin.sym} 700 0 0 0 {name=l22 lab=vss}
T {k = 4, four copies of m1} 620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=M2b
W=2.5
L=0.25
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
C {devices/lab_pin.sym} 940 -30 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} 900 0 0 0 {name=l24 lab=nb}
C {devices/lab_pin.sym} 940 30 0 0 {name=l25 lab=ns}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=M2c
W=2.5
L=0.25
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
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l29 lab=ns}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M2d
W=2.5
L=0.25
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l31 lab=pb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l32 lab=nb}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l33 lab=ns}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 0 0 0 {name=Rs
L=22.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l35 lab=ns}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l37 lab=vss}
T {gm of m1 is 1/rs, same width as the agc loads} 1580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M3
W=10
L=2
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
C {devices/lab_pin.sym} 1900 30 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l39 lab=pb}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l41 lab=vdd}
T {long l for output resistance} 1820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M4
W=10
L=2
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
C {devices/lab_pin.sym} 220 230 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l43 lab=pb}
C {devices/lab_pin.sym} 220 170 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l45 lab=vdd}
T {start-up} 380 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 200 0 0 {name=Msu1
W=10
L=2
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
C {devices/lab_pin.sym} 700 230 0 0 {name=l46 lab=sense}
C {devices/lab_pin.sym} 660 200 0 0 {name=l47 lab=pb}
C {devices/lab_pin.sym} 700 170 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 700 200 0 0 {name=l49 lab=vdd}
T {copy of the core current} 620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=Msu2
W=0.42
L=10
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
C {devices/lab_pin.sym} 940 170 0 0 {name=l50 lab=sense}
C {devices/lab_pin.sym} 900 200 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 940 230 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 940 200 0 0 {name=l53 lab=vss}
T {weak pull-down, under 1 uA} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=Msu3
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
C {devices/lab_pin.sym} 1180 170 0 0 {name=l54 lab=kick}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l55 lab=sense}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l57 lab=vss}
T {kick off once the core runs} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=Msu4
W=0.42
L=10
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
C {devices/lab_pin.sym} 1420 230 0 0 {name=l58 lab=kick}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l61 lab=vdd}
T {weak pull-up, under 1 uA} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=Msu5
W=1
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
C {devices/lab_pin.sym} 1660 170 0 0 {name=l62 lab=pb}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l63 lab=kick}
C {devices/lab_pin.sym} 1660 230 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l65 lab=vss}
T {pulls the pmos gates down at power-up} 1580 250 0 0 0.2 0.2 {}
T {outputs} 1820 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=Mo_agc1
W=10
L=2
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
C {devices/lab_pin.sym} 220 430 0 0 {name=l66 lab=ib_agc1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l67 lab=pb}
C {devices/lab_pin.sym} 220 370 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l69 lab=vdd}
T {copy of m4, 10 uA} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 400 0 0 {name=Mo_agc2
W=10
L=2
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
C {devices/lab_pin.sym} 460 430 0 0 {name=l70 lab=ib_agc2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l71 lab=pb}
C {devices/lab_pin.sym} 460 370 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 460 400 0 0 {name=l73 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 400 0 0 {name=Mo_rect
W=10
L=2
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
C {devices/lab_pin.sym} 700 430 0 0 {name=l74 lab=ib_rect}
C {devices/lab_pin.sym} 660 400 0 0 {name=l75 lab=pb}
C {devices/lab_pin.sym} 700 370 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 700 400 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 400 0 0 {name=Mo_det
W=10
L=2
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
C {devices/lab_pin.sym} 940 430 0 0 {name=l78 lab=ib_det}
C {devices/lab_pin.sym} 900 400 0 0 {name=l79 lab=pb}
C {devices/lab_pin.sym} 940 370 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 400 0 0 {name=Mo_rep
W=10
L=2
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
C {devices/lab_pin.sym} 1180 430 0 0 {name=l82 lab=ib_rep}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l83 lab=pb}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=Mo_hold
W=10
L=2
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
C {devices/lab_pin.sym} 1420 430 0 0 {name=l86 lab=ib_hold}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l87 lab=pb}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 400 0 0 {name=Mo_buf
W=10
L=2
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
C {devices/lab_pin.sym} 1660 430 0 0 {name=l90 lab=ib_buf}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l91 lab=pb}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l93 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 400 0 0 {name=Mo_sd
W=10
L=2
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
C {devices/lab_pin.sym} 1900 430 0 0 {name=l94 lab=ib_sd}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l95 lab=pb}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l97 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=Mo_sh
W=10
L=2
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
C {devices/lab_pin.sym} 220 630 0 0 {name=l98 lab=ib_sh}
C {devices/lab_pin.sym} 180 600 0 0 {name=l99 lab=pb}
C {devices/lab_pin.sym} 220 570 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l101 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 600 0 0 {name=Mo_sl
W=10
L=2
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
C {devices/lab_pin.sym} 460 630 0 0 {name=l102 lab=ib_sl}
C {devices/lab_pin.sym} 420 600 0 0 {name=l103 lab=pb}
C {devices/lab_pin.sym} 460 570 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 460 600 0 0 {name=l105 lab=vdd}
T {window current} 620 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=Mr1
W=10
L=2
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
C {devices/lab_pin.sym} 940 570 0 0 {name=l106 lab=iref}
C {devices/lab_pin.sym} 900 600 0 0 {name=l107 lab=iref}
C {devices/lab_pin.sym} 940 630 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 940 600 0 0 {name=l109 lab=vss}
T {iref diode} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 600 0 0 {name=Mr2
W=10
L=2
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
C {devices/lab_pin.sym} 1180 570 0 0 {name=l110 lab=pw}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l111 lab=iref}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=Mr3
W=10
L=2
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
C {devices/lab_pin.sym} 1420 630 0 0 {name=l114 lab=pw}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l115 lab=pw}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 600 0 0 {name=Mr4
W=10
L=2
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
C {devices/lab_pin.sym} 1660 630 0 0 {name=l118 lab=iw}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l119 lab=pw}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l121 lab=vdd}
T {sources 10 uA into the ladder} 1580 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1500 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 0 1470 0 0 {name=lwCw11 sel=true lab=pb}
C {devices/lab_pin.sym} 0 1530 0 0 {name=lwCw12 sel=true lab=vss}
C {devices/capa.sym} 200 1500 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 200 1470 0 0 {name=lwCw21 sel=true lab=nb}
C {devices/lab_pin.sym} 200 1530 0 0 {name=lwCw22 sel=true lab=vss}
