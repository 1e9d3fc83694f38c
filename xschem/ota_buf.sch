v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=in}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0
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
N 20 -30 50 -30 {lab=ib}
C {devices/lab_pin.sym} 50 -30 0 0 {name=l0 sig_type=std_logic lab=ib}
N -20 0 -50 0 {lab=ib}
C {devices/lab_pin.sym} -50 0 0 1 {name=l1 sig_type=std_logic lab=ib}
N 20 30 50 30 {lab=vss}
C {devices/lab_pin.sym} 50 30 0 0 {name=l2 sig_type=std_logic lab=vss}
N 20 0 50 0 {lab=vss}
C {devices/lab_pin.sym} 50 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {bias diode, 10 ua} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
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
N 320 -30 350 -30 {lab=pb}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l4 sig_type=std_logic lab=pb}
N 280 0 250 0 {lab=ib}
C {devices/lab_pin.sym} 250 0 0 1 {name=l5 sig_type=std_logic lab=ib}
N 320 30 350 30 {lab=vss}
C {devices/lab_pin.sym} 350 30 0 0 {name=l6 sig_type=std_logic lab=vss}
N 320 0 350 0 {lab=vss}
C {devices/lab_pin.sym} 350 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2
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
N 620 30 650 30 {lab=pb}
C {devices/lab_pin.sym} 650 30 0 0 {name=l8 sig_type=std_logic lab=pb}
N 580 0 550 0 {lab=pb}
C {devices/lab_pin.sym} 550 0 0 1 {name=l9 sig_type=std_logic lab=pb}
N 620 -30 650 -30 {lab=vdd}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 620 0 650 0 {lab=vdd}
C {devices/lab_pin.sym} 650 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3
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
N 920 30 950 30 {lab=tail}
C {devices/lab_pin.sym} 950 30 0 0 {name=l12 sig_type=std_logic lab=tail}
N 880 0 850 0 {lab=pb}
C {devices/lab_pin.sym} 850 0 0 1 {name=l13 sig_type=std_logic lab=pb}
N 920 -30 950 -30 {lab=vdd}
C {devices/lab_pin.sym} 950 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 920 0 950 0 {lab=vdd}
C {devices/lab_pin.sym} 950 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {20 ua tail, one of two} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4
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
N 1220 30 1250 30 {lab=tail}
C {devices/lab_pin.sym} 1250 30 0 0 {name=l16 sig_type=std_logic lab=tail}
N 1180 0 1150 0 {lab=pb}
C {devices/lab_pin.sym} 1150 0 0 1 {name=l17 sig_type=std_logic lab=pb}
N 1220 -30 1250 -30 {lab=vdd}
C {devices/lab_pin.sym} 1250 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 1220 0 1250 0 {lab=vdd}
C {devices/lab_pin.sym} 1250 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M5
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1520 30 1550 30 {lab=a}
C {devices/lab_pin.sym} 1550 30 0 0 {name=l20 sig_type=std_logic lab=a}
N 1480 0 1450 0 {lab=out}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l21 sig_type=std_logic lab=out}
N 1520 -30 1550 -30 {lab=tail}
C {devices/lab_pin.sym} 1550 -30 0 0 {name=l22 sig_type=std_logic lab=tail}
N 1520 0 1550 0 {lab=tail}
C {devices/lab_pin.sym} 1550 0 0 0 {name=l23 sig_type=std_logic lab=tail}
T {lvt pair at 0.1 v input} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M6
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 290 50 290 {lab=b}
C {devices/lab_pin.sym} 50 290 0 0 {name=l24 sig_type=std_logic lab=b}
N -20 260 -50 260 {lab=in}
C {devices/lab_pin.sym} -50 260 0 1 {name=l25 sig_type=std_logic lab=in}
N 20 230 50 230 {lab=tail}
C {devices/lab_pin.sym} 50 230 0 0 {name=l26 sig_type=std_logic lab=tail}
N 20 260 50 260 {lab=tail}
C {devices/lab_pin.sym} 50 260 0 0 {name=l27 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M7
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
N 320 290 350 290 {lab=vcas}
C {devices/lab_pin.sym} 350 290 0 0 {name=l28 sig_type=std_logic lab=vcas}
N 280 260 250 260 {lab=pb}
C {devices/lab_pin.sym} 250 260 0 1 {name=l29 sig_type=std_logic lab=pb}
N 320 230 350 230 {lab=vdd}
C {devices/lab_pin.sym} 350 230 0 0 {name=l30 sig_type=std_logic lab=vdd}
N 320 260 350 260 {lab=vdd}
C {devices/lab_pin.sym} 350 260 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M8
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
N 620 230 650 230 {lab=vcas}
C {devices/lab_pin.sym} 650 230 0 0 {name=l32 sig_type=std_logic lab=vcas}
N 580 260 550 260 {lab=vcas}
C {devices/lab_pin.sym} 550 260 0 1 {name=l33 sig_type=std_logic lab=vcas}
N 620 290 650 290 {lab=vss}
C {devices/lab_pin.sym} 650 290 0 0 {name=l34 sig_type=std_logic lab=vss}
N 620 260 650 260 {lab=vss}
C {devices/lab_pin.sym} 650 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {regular vt diode puts the fold nodes near 0.2 v} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M9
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
N 920 290 950 290 {lab=x1}
C {devices/lab_pin.sym} 950 290 0 0 {name=l36 sig_type=std_logic lab=x1}
N 880 260 850 260 {lab=pb}
C {devices/lab_pin.sym} 850 260 0 1 {name=l37 sig_type=std_logic lab=pb}
N 920 230 950 230 {lab=vdd}
C {devices/lab_pin.sym} 950 230 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 920 260 950 260 {lab=vdd}
C {devices/lab_pin.sym} 950 260 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {10 ua fold sources} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M10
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
N 1220 290 1250 290 {lab=x2}
C {devices/lab_pin.sym} 1250 290 0 0 {name=l40 sig_type=std_logic lab=x2}
N 1180 260 1150 260 {lab=pb}
C {devices/lab_pin.sym} 1150 260 0 1 {name=l41 sig_type=std_logic lab=pb}
N 1220 230 1250 230 {lab=vdd}
C {devices/lab_pin.sym} 1250 230 0 0 {name=l42 sig_type=std_logic lab=vdd}
N 1220 260 1250 260 {lab=vdd}
C {devices/lab_pin.sym} 1250 260 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 260 0 0 {name=M11
W=10
L=1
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
N 1520 230 1550 230 {lab=x1}
C {devices/lab_pin.sym} 1550 230 0 0 {name=l44 sig_type=std_logic lab=x1}
N 1480 260 1450 260 {lab=vcas}
C {devices/lab_pin.sym} 1450 260 0 1 {name=l45 sig_type=std_logic lab=vcas}
N 1520 290 1550 290 {lab=a}
C {devices/lab_pin.sym} 1550 290 0 0 {name=l46 sig_type=std_logic lab=a}
N 1520 260 1550 260 {lab=vss}
C {devices/lab_pin.sym} 1550 260 0 0 {name=l47 sig_type=std_logic lab=vss}
T {fold cascodes} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M12
W=10
L=1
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
N 20 490 50 490 {lab=x2}
C {devices/lab_pin.sym} 50 490 0 0 {name=l48 sig_type=std_logic lab=x2}
N -20 520 -50 520 {lab=vcas}
C {devices/lab_pin.sym} -50 520 0 1 {name=l49 sig_type=std_logic lab=vcas}
N 20 550 50 550 {lab=b}
C {devices/lab_pin.sym} 50 550 0 0 {name=l50 sig_type=std_logic lab=b}
N 20 520 50 520 {lab=vss}
C {devices/lab_pin.sym} 50 520 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 520 0 0 {name=M13
W=10
L=1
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
N 320 490 350 490 {lab=a}
C {devices/lab_pin.sym} 350 490 0 0 {name=l52 sig_type=std_logic lab=a}
N 280 520 250 520 {lab=x1}
C {devices/lab_pin.sym} 250 520 0 1 {name=l53 sig_type=std_logic lab=x1}
N 320 550 350 550 {lab=vss}
C {devices/lab_pin.sym} 350 550 0 0 {name=l54 sig_type=std_logic lab=vss}
N 320 520 350 520 {lab=vss}
C {devices/lab_pin.sym} 350 520 0 0 {name=l55 sig_type=std_logic lab=vss}
T {low-voltage cascode mirror} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=M14
W=10
L=1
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
N 620 490 650 490 {lab=b}
C {devices/lab_pin.sym} 650 490 0 0 {name=l56 sig_type=std_logic lab=b}
N 580 520 550 520 {lab=x1}
C {devices/lab_pin.sym} 550 520 0 1 {name=l57 sig_type=std_logic lab=x1}
N 620 550 650 550 {lab=vss}
C {devices/lab_pin.sym} 650 550 0 0 {name=l58 sig_type=std_logic lab=vss}
N 620 520 650 520 {lab=vss}
C {devices/lab_pin.sym} 650 520 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 520 0 0 {name=M15
W=200
L=0.5
nf=20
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
N 920 490 950 490 {lab=out}
C {devices/lab_pin.sym} 950 490 0 0 {name=l60 sig_type=std_logic lab=out}
N 880 520 850 520 {lab=x2}
C {devices/lab_pin.sym} 850 520 0 1 {name=l61 sig_type=std_logic lab=x2}
N 920 550 950 550 {lab=vss}
C {devices/lab_pin.sym} 950 550 0 0 {name=l62 sig_type=std_logic lab=vss}
N 920 520 950 520 {lab=vss}
C {devices/lab_pin.sym} 950 520 0 0 {name=l63 sig_type=std_logic lab=vss}
T {class-a sink, weak inversion keeps it saturated at 0.1 v} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M16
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
N 1220 550 1250 550 {lab=out}
C {devices/lab_pin.sym} 1250 550 0 0 {name=l64 sig_type=std_logic lab=out}
N 1180 520 1150 520 {lab=pb}
C {devices/lab_pin.sym} 1150 520 0 1 {name=l65 sig_type=std_logic lab=pb}
N 1220 490 1250 490 {lab=vdd}
C {devices/lab_pin.sym} 1250 490 0 0 {name=l66 sig_type=std_logic lab=vdd}
N 1220 520 1250 520 {lab=vdd}
C {devices/lab_pin.sym} 1250 520 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {20 ua pull-up, one of four} 1140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=M17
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
N 1520 550 1550 550 {lab=out}
C {devices/lab_pin.sym} 1550 550 0 0 {name=l68 sig_type=std_logic lab=out}
N 1480 520 1450 520 {lab=pb}
C {devices/lab_pin.sym} 1450 520 0 1 {name=l69 sig_type=std_logic lab=pb}
N 1520 490 1550 490 {lab=vdd}
C {devices/lab_pin.sym} 1550 490 0 0 {name=l70 sig_type=std_logic lab=vdd}
N 1520 520 1550 520 {lab=vdd}
C {devices/lab_pin.sym} 1550 520 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M19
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
N 20 810 50 810 {lab=out}
C {devices/lab_pin.sym} 50 810 0 0 {name=l72 sig_type=std_logic lab=out}
N -20 780 -50 780 {lab=pb}
C {devices/lab_pin.sym} -50 780 0 1 {name=l73 sig_type=std_logic lab=pb}
N 20 750 50 750 {lab=vdd}
C {devices/lab_pin.sym} 50 750 0 0 {name=l74 sig_type=std_logic lab=vdd}
N 20 780 50 780 {lab=vdd}
C {devices/lab_pin.sym} 50 780 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=M20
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
N 320 810 350 810 {lab=out}
C {devices/lab_pin.sym} 350 810 0 0 {name=l76 sig_type=std_logic lab=out}
N 280 780 250 780 {lab=pb}
C {devices/lab_pin.sym} 250 780 0 1 {name=l77 sig_type=std_logic lab=pb}
N 320 750 350 750 {lab=vdd}
C {devices/lab_pin.sym} 350 750 0 0 {name=l78 sig_type=std_logic lab=vdd}
N 320 780 350 780 {lab=vdd}
C {devices/lab_pin.sym} 350 780 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {80 ua in the output stage halves zb's step response to the detector current} 240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=M18
W=2
L=0.5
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
N 620 750 650 750 {lab=cz}
C {devices/lab_pin.sym} 650 750 0 0 {name=l80 sig_type=std_logic lab=cz}
N 580 780 550 780 {lab=vdd}
C {devices/lab_pin.sym} 550 780 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 620 810 650 810 {lab=x2}
C {devices/lab_pin.sym} 650 810 0 0 {name=l82 sig_type=std_logic lab=x2}
N 620 780 650 780 {lab=vss}
C {devices/lab_pin.sym} 650 780 0 0 {name=l83 sig_type=std_logic lab=vss}
T {nulling resistor} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 780 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X
}
N 900 750 900 730 {lab=cz}
C {devices/lab_pin.sym} 900 730 0 1 {name=l84 sig_type=std_logic lab=cz}
N 900 810 900 830 {lab=out}
C {devices/lab_pin.sym} 900 830 0 1 {name=l85 sig_type=std_logic lab=out}
T {miller cap 0.8 pf, 68 deg or more with the 6.3 pf on zb} 840 830 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1040 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 0 1010 0 0 {name=lwCw11 sel=true lab=tail}
C {devices/lab_pin.sym} 0 1070 0 0 {name=lwCw12 sel=true lab=vss}
C {devices/capa.sym} 200 1040 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 200 1010 0 0 {name=lwCw21 sel=true lab=a}
C {devices/lab_pin.sym} 200 1070 0 0 {name=lwCw22 sel=true lab=vss}
C {devices/capa.sym} 400 1040 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 400 1010 0 0 {name=lwCw31 sel=true lab=b}
C {devices/lab_pin.sym} 400 1070 0 0 {name=lwCw32 sel=true lab=vss}
C {devices/capa.sym} 600 1040 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 600 1010 0 0 {name=lwCw41 sel=true lab=x1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=lwCw42 sel=true lab=vss}
C {devices/capa.sym} 800 1040 0 0 {name=Cw5
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 800 1010 0 0 {name=lwCw51 sel=true lab=x2}
C {devices/lab_pin.sym} 800 1070 0 0 {name=lwCw52 sel=true lab=vss}
C {devices/capa.sym} 1000 1040 0 0 {name=Cw6
m=1
value=5f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=lwCw61 sel=true lab=vcas}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=lwCw62 sel=true lab=vss}
C {devices/capa.sym} 1200 1040 0 0 {name=Cw7
m=1
value=10f
footprint=1206
device="wire-load estimate"}
C {devices/lab_pin.sym} 1200 1010 0 0 {name=lwCw71 sel=true lab=pb}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=lwCw72 sel=true lab=vss}
