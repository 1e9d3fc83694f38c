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
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=rect}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=rect_idle}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=ib}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=sense}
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 sel=true lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sel=true lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 sel=true lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 sel=true lab=vss}
T {diode takes ib} 40 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
W=35
L=1
nf=7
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l12 sel=true lab=tailp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 sel=true lab=ib}
C {devices/lab_pin.sym} 320 30 0 0 {name=l14 sel=true lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l15 sel=true lab=vss}
T {tail, 17.5 x ib} 340 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
W=35
L=1
nf=7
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l16 sel=true lab=tailn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 sel=true lab=ib}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 sel=true lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l19 sel=true lab=vss}
T {tail, 17.5 x ib} 640 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l20 sel=true lab=pcm}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 sel=true lab=ib}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l22 sel=true lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l23 sel=true lab=vss}
T {pmos mirror reference} 1240 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M6
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l24 sel=true lab=pcm}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l25 sel=true lab=pcm}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l26 sel=true lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l27 sel=true lab=vdd}
T {l long for mirror match} 1240 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M7
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l28 sel=true lab=vcm}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l29 sel=true lab=pcm}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l30 sel=true lab=vdd}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l31 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M8
W=1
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
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l32 sel=true lab=vcm}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l33 sel=true lab=vcm}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l34 sel=true lab=cmb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l35 sel=true lab=vss}
T {sets input common mode} 1540 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 300 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l36 sel=true lab=cmb}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l37 sel=true lab=vss}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l38 sel=true lab=vss}
T {lifts vcm by 0.2 v} 1520 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l39 sel=true lab=vcm}
C {devices/lab_pin.sym} 0 630 0 0 {name=l40 sel=true lab=gp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l41 sel=true lab=vss}
T {input bias, corner far below carrier} 20 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 600 0 0 {name=R3
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l42 sel=true lab=vcm}
C {devices/lab_pin.sym} 300 630 0 0 {name=l43 sel=true lab=gn}
C {devices/lab_pin.sym} 280 600 0 0 {name=l44 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l45 sel=true lab=inp}
C {devices/lab_pin.sym} 0 930 0 0 {name=l46 sel=true lab=gp}
T {input coupling} 20 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 0 {name=l47 sel=true lab=inn}
C {devices/lab_pin.sym} 300 930 0 0 {name=l48 sel=true lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M9
W=20
L=0.15
nf=4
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
C {devices/lab_pin.sym} 620 570 0 0 {name=l49 sel=true lab=dp}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 sel=true lab=gp}
C {devices/lab_pin.sym} 620 630 0 0 {name=l51 sel=true lab=tailp}
C {devices/lab_pin.sym} 620 600 0 0 {name=l52 sel=true lab=vss}
T {input pair} 640 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M10
W=20
L=0.15
nf=4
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
C {devices/lab_pin.sym} 920 570 0 0 {name=l53 sel=true lab=dn}
C {devices/lab_pin.sym} 880 600 0 0 {name=l54 sel=true lab=gn}
C {devices/lab_pin.sym} 920 630 0 0 {name=l55 sel=true lab=tailn}
C {devices/lab_pin.sym} 920 600 0 0 {name=l56 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 750 900 0 0 {name=R4
L=0.51
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 870 0 0 {name=l57 sel=true lab=tailp}
C {devices/lab_pin.sym} 750 930 0 0 {name=l58 sel=true lab=tailn}
C {devices/lab_pin.sym} 730 900 0 0 {name=l59 sel=true lab=vss}
T {light degeneration, about 700 ohm;
L=1.65 is drawable (L=0.3 was not)} 770 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=R5
L=15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l60 sel=true lab=vdd}
C {devices/lab_pin.sym} 600 330 0 0 {name=l61 sel=true lab=dp}
C {devices/lab_pin.sym} 580 300 0 0 {name=l62 sel=true lab=vss}
T {load} 620 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 300 0 0 {name=R6
L=15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l63 sel=true lab=vdd}
C {devices/lab_pin.sym} 900 330 0 0 {name=l64 sel=true lab=dn}
C {devices/lab_pin.sym} 880 300 0 0 {name=l65 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M12
W=640
L=0.25
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l66 sel=true lab=rect}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l67 sel=true lab=go}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l68 sel=true lab=vdd}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l69 sel=true lab=vdd}
T {output, near 0.19 ma at rest, wide for a small threshold sigma; l=0.25 because at 0.15 its dibl set the rect load and halved the conversion at ff_hot} 2140 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C3 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l70 sel=true lab=dpf}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l71 sel=true lab=go}
T {gate coupling, large against the output gate} 2120 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 300 0 0 {name=R9
L=6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l72 sel=true lab=vgb}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l73 sel=true lab=go}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l74 sel=true lab=vss}
T {gate bias, short because the wide output gate shifts go with the carrier and must settle within a bit (l=6 for the longer outputs); R12 and C4 keep the carrier on vgb off goi} 2120 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 600 0 0 {name=R10
L=40
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l75 sel=true lab=rect}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l76 sel=true lab=vss}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l77 sel=true lab=vss}
T {r_in, raised with the diode load below for more swing at small inputs} 2120 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=M13
W=640
L=0.25
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l78 sel=true lab=rect_idle}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l79 sel=true lab=goi}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l80 sel=true lab=vdd}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l81 sel=true lab=vdd}
T {idle copy of the output} 2540 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l82 sel=true lab=vdd}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l83 sel=true lab=goi}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 300 0 0 {name=R12
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l84 sel=true lab=vgb}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l85 sel=true lab=goi}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l86 sel=true lab=vss}
T {gate bias, short so that the gate-line pole sits above the bias loop's crossover} 2520 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 600 0 0 {name=R13
L=40
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l87 sel=true lab=rect_idle}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l88 sel=true lab=vss}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l89 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M24
W=40
L=2
nf=8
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
C {devices/lab_pin.sym} 2120 870 0 0 {name=l90 sel=true lab=rect}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l91 sel=true lab=ib}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l92 sel=true lab=vss}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l93 sel=true lab=vss}
T {sink holds the output gm when rect idle is low} 2140 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=M25
W=40
L=2
nf=8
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
C {devices/lab_pin.sym} 2520 870 0 0 {name=l94 sel=true lab=rect_idle}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l95 sel=true lab=ib}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l96 sel=true lab=vss}
C {devices/lab_pin.sym} 2520 900 0 0 {name=l97 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M11
W=320
L=0.25
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l98 sel=true lab=vgb}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l99 sel=true lab=vgb}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l100 sel=true lab=vdd}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l101 sel=true lab=vdd}
T {gate-bias diode, l as the outputs so that it carries about 40 % of their idle current at every corner} 1840 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4
W=20
L=0.5
nf=2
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l102 sel=true lab=vgb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l103 sel=true lab=ctl}
C {devices/lab_pin.sym} 920 30 0 0 {name=l104 sel=true lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l105 sel=true lab=vss}
T {loop sets the output idle current} 940 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -600 0 0 {name=M15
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
C {devices/lab_pin.sym} 3320 -630 0 0 {name=l106 sel=true lab=vdd}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l107 sel=true lab=sense}
C {devices/lab_pin.sym} 3320 -570 0 0 {name=l108 sel=true lab=rzs}
C {devices/lab_pin.sym} 3320 -600 0 0 {name=l109 sel=true lab=vss}
T {copy of the pkdet follower, gate on sense so that a bench can break the loop} 3340 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3300 -300 0 0 {name=M16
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
C {devices/lab_pin.sym} 3320 -330 0 0 {name=l110 sel=true lab=rzs}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l111 sel=true lab=rzs}
C {devices/lab_pin.sym} 3320 -270 0 0 {name=l112 sel=true lab=rz}
C {devices/lab_pin.sym} 3320 -300 0 0 {name=l113 sel=true lab=vss}
T {copy of the pkdet stacked diode, keeps rep on zb} 3340 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M17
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
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l114 sel=true lab=rz}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l115 sel=true lab=ib}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l116 sel=true lab=vss}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l117 sel=true lab=vss}
T {idle sink, 0.4 x ib} 3340 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=M18
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -270 0 0 {name=l118 sel=true lab=vref}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l119 sel=true lab=pcm}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l120 sel=true lab=vdd}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l121 sel=true lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 0 0 0 {name=R16
L=8.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l122 sel=true lab=vref}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l123 sel=true lab=vss}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l124 sel=true lab=vss}
T {zero level target, 0.1 v at tt} 3620 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -600 0 0 {name=M19
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -570 0 0 {name=l125 sel=true lab=ot}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l126 sel=true lab=pcm}
C {devices/lab_pin.sym} 3920 -630 0 0 {name=l127 sel=true lab=vdd}
C {devices/lab_pin.sym} 3920 -600 0 0 {name=l128 sel=true lab=vdd}
T {ota tail, quarter of ib to slow the bias loop} 3940 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -300 0 0 {name=M20
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -270 0 0 {name=l129 sel=true lab=ctl}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l130 sel=true lab=rz}
C {devices/lab_pin.sym} 3920 -330 0 0 {name=l131 sel=true lab=ot}
C {devices/lab_pin.sym} 3920 -300 0 0 {name=l132 sel=true lab=vdd}
T {standard vt keeps the pair saturated with ctl near 0.5 v} 3940 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=M21
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -270 0 0 {name=l133 sel=true lab=om}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l134 sel=true lab=vref}
C {devices/lab_pin.sym} 4220 -330 0 0 {name=l135 sel=true lab=ot}
C {devices/lab_pin.sym} 4220 -300 0 0 {name=l136 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=M22
W=2
L=2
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
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l137 sel=true lab=ctl}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l138 sel=true lab=om}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l139 sel=true lab=vss}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l140 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=M23
W=2
L=2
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
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l141 sel=true lab=om}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l142 sel=true lab=om}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l143 sel=true lab=vss}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l144 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 0 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l145 sel=true lab=ctlz}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l146 sel=true lab=vss}
T {dominant pole of the bias loop} 4520 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 -300 0 0 {name=R17
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4500 -330 0 0 {name=l208 sel=true lab=ctl}
C {devices/lab_pin.sym} 4500 -270 0 0 {name=l209 sel=true lab=ctlz}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l210 sel=true lab=vss}
T {zero near crossover; short, because the long outputs raised rect_idle's impedance and with it the loop gain} 4520 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M26
W=12
L=0.5
nf=2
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
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l200 sel=true lab=rect}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l201 sel=true lab=rect}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l202 sel=true lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l203 sel=true lab=vss}
T {square-law diode load compresses large swings, so the window spans more input} 2140 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=M27
W=12
L=0.5
nf=2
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
C {devices/lab_pin.sym} 2520 1170 0 0 {name=l204 sel=true lab=rect_idle}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l205 sel=true lab=rect_idle}
C {devices/lab_pin.sym} 2520 1230 0 0 {name=l206 sel=true lab=vss}
C {devices/lab_pin.sym} 2520 1200 0 0 {name=l207 sel=true lab=vss}
C {devices/capa.sym} 0 1200 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=lwCw11 sel=true lab=dp}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lwCw12 sel=true lab=vss}
C {devices/capa.sym} 200 1200 0 0 {name=Cw2
m=1
value=8f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 200 1170 0 0 {name=lwCw21 sel=true lab=dn}
C {devices/lab_pin.sym} 200 1230 0 0 {name=lwCw22 sel=true lab=vss}
C {devices/capa.sym} 400 1200 0 0 {name=Cw3
m=1
value=100f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 400 1170 0 0 {name=lwCw31 sel=true lab=go}
C {devices/lab_pin.sym} 400 1230 0 0 {name=lwCw32 sel=true lab=vss}
C {devices/capa.sym} 600 1200 0 0 {name=Cw4
m=1
value=25f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 600 1170 0 0 {name=lwCw41 sel=true lab=goi}
C {devices/lab_pin.sym} 600 1230 0 0 {name=lwCw42 sel=true lab=vss}
C {devices/capa.sym} 800 1200 0 0 {name=Cw5
m=1
value=120f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 800 1170 0 0 {name=lwCw51 sel=true lab=vgb}
C {devices/lab_pin.sym} 800 1230 0 0 {name=lwCw52 sel=true lab=vss}
C {devices/capa.sym} 1000 1200 0 0 {name=Cw6
m=1
value=15f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=lwCw61 sel=true lab=pcm}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=lwCw62 sel=true lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=Cw7
m=1
value=22f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=lwCw71 sel=true lab=ctl}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=lwCw72 sel=true lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=Cw8
m=1
value=66f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=lwCw81 sel=true lab=rzs}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=lwCw82 sel=true lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=Cw9
m=1
value=22f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=lwCw91 sel=true lab=rz}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=lwCw92 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=M28
W=120
L=0.15
nf=24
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
C {devices/lab_pin.sym} 1820 270 0 0 {name=l211 sel=true lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l212 sel=true lab=dp}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l213 sel=true lab=dpf}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l214 sel=true lab=vss}
T {lvt follower drives the gate coupling, so the output devices can be wide; standard vt leaves the sink in triode at ss_cold} 1840 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M29
W=180
L=1
nf=36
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
C {devices/lab_pin.sym} 1820 570 0 0 {name=l215 sel=true lab=dpf}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l216 sel=true lab=ib}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l217 sel=true lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l218 sel=true lab=vss}
T {follower sink, 90 x ib: at 45 x ib it slewed on strong carriers, so the mean of dpf rose and left go under vgb after each burst} 1840 620 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 1200 0 0 {name=Cw10
m=1
value=52f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=lwCw101 sel=true lab=dpf}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=lwCw102 sel=true lab=vss}
C {devices/capa.sym} 2000 1200 0 0 {name=Cw11
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=lwCw111 sel=true lab=gp}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=lwCw112 sel=true lab=vss}
C {devices/capa.sym} 2200 1200 0 0 {name=Cw12
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=lwCw121 sel=true lab=gn}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=lwCw122 sel=true lab=vss}
C {devices/capa.sym} 2400 1200 0 0 {name=Cw13
m=1
value=14f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=lwCw131 sel=true lab=tailp}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=lwCw132 sel=true lab=vss}
C {devices/capa.sym} 2600 1200 0 0 {name=Cw14
m=1
value=15f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=lwCw141 sel=true lab=tailn}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=lwCw142 sel=true lab=vss}
C {devices/capa.sym} 2800 1200 0 0 {name=Cw15
m=1
value=130f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=lwCw151 sel=true lab=rect}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=lwCw152 sel=true lab=vss}
C {devices/capa.sym} 3000 1200 0 0 {name=Cw16
m=1
value=139f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=lwCw161 sel=true lab=rect_idle}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=lwCw162 sel=true lab=vss}
T {wire-load estimates Cw1 to Cw16: each net's wiring in the extracted ook_core (tools/net_caps.tcl), less the lines to the other plate of its own coupling capacitor on gp, gn, go, dpf and goi} 0 1300 0 0 0.25 0.25 {}
