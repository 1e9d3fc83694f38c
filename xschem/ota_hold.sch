v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=det}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=held}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=clr}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=fast}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=gate}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=ib}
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
W=0.5
L=8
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
N 320 -30 350 -30 {lab=nref}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l4 sig_type=std_logic lab=nref}
N 280 0 250 0 {lab=ib}
C {devices/lab_pin.sym} 250 0 0 1 {name=l5 sig_type=std_logic lab=ib}
N 320 30 350 30 {lab=vss}
C {devices/lab_pin.sym} 350 30 0 0 {name=l6 sig_type=std_logic lab=vss}
N 320 0 350 0 {lab=vss}
C {devices/lab_pin.sym} 350 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 0.6 ua reference for the na branches} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2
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
N 620 30 650 30 {lab=nref}
C {devices/lab_pin.sym} 650 30 0 0 {name=l8 sig_type=std_logic lab=nref}
N 580 0 550 0 {lab=nref}
C {devices/lab_pin.sym} 550 0 0 1 {name=l9 sig_type=std_logic lab=nref}
N 620 -30 650 -30 {lab=vdd}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 620 0 650 0 {lab=vdd}
C {devices/lab_pin.sym} 650 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3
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
N 920 30 950 30 {lab=vcas}
C {devices/lab_pin.sym} 950 30 0 0 {name=l12 sig_type=std_logic lab=vcas}
N 880 0 850 0 {lab=nref}
C {devices/lab_pin.sym} 850 0 0 1 {name=l13 sig_type=std_logic lab=nref}
N 920 -30 950 -30 {lab=vdd}
C {devices/lab_pin.sym} 950 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 920 0 950 0 {lab=vdd}
C {devices/lab_pin.sym} 950 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4
W=0.42
L=4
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
N 1220 -30 1250 -30 {lab=vcas}
C {devices/lab_pin.sym} 1250 -30 0 0 {name=l16 sig_type=std_logic lab=vcas}
N 1180 0 1150 0 {lab=vcas}
C {devices/lab_pin.sym} 1150 0 0 1 {name=l17 sig_type=std_logic lab=vcas}
N 1220 30 1250 30 {lab=vss}
C {devices/lab_pin.sym} 1250 30 0 0 {name=l18 sig_type=std_logic lab=vss}
N 1220 0 1250 0 {lab=vss}
C {devices/lab_pin.sym} 1250 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {cascode bias, fold nodes near 0.2 v} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5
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
N 1520 30 1550 30 {lab=nsink}
C {devices/lab_pin.sym} 1550 30 0 0 {name=l20 sig_type=std_logic lab=nsink}
N 1480 0 1450 0 {lab=nref}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l21 sig_type=std_logic lab=nref}
N 1520 -30 1550 -30 {lab=vdd}
C {devices/lab_pin.sym} 1550 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
N 1520 0 1550 0 {lab=vdd}
C {devices/lab_pin.sym} 1550 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M6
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
N 20 230 50 230 {lab=nsink}
C {devices/lab_pin.sym} 50 230 0 0 {name=l24 sig_type=std_logic lab=nsink}
N -20 260 -50 260 {lab=nsink}
C {devices/lab_pin.sym} -50 260 0 1 {name=l25 sig_type=std_logic lab=nsink}
N 20 290 50 290 {lab=vss}
C {devices/lab_pin.sym} 50 290 0 0 {name=l26 sig_type=std_logic lab=vss}
N 20 260 50 260 {lab=vss}
C {devices/lab_pin.sym} 50 260 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M7
W=0.42
L=10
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
N 320 290 350 290 {lab=tail}
C {devices/lab_pin.sym} 350 290 0 0 {name=l28 sig_type=std_logic lab=tail}
N 280 260 250 260 {lab=nref}
C {devices/lab_pin.sym} 250 260 0 1 {name=l29 sig_type=std_logic lab=nref}
N 320 230 350 230 {lab=t1}
C {devices/lab_pin.sym} 350 230 0 0 {name=l30 sig_type=std_logic lab=t1}
N 320 260 350 260 {lab=vdd}
C {devices/lab_pin.sym} 350 260 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {slow tail near 10 na sets the crossover at t_lo} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M49
W=0.42
L=10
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
N 620 290 650 290 {lab=t1}
C {devices/lab_pin.sym} 650 290 0 0 {name=l32 sig_type=std_logic lab=t1}
N 580 260 550 260 {lab=nref}
C {devices/lab_pin.sym} 550 260 0 1 {name=l33 sig_type=std_logic lab=nref}
N 620 230 650 230 {lab=t2}
C {devices/lab_pin.sym} 650 230 0 0 {name=l34 sig_type=std_logic lab=t2}
N 620 260 650 260 {lab=vdd}
C {devices/lab_pin.sym} 650 260 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {four in series, the ss model bin at l = 20 is broken} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M56
W=0.42
L=10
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
N 920 290 950 290 {lab=t2}
C {devices/lab_pin.sym} 950 290 0 0 {name=l36 sig_type=std_logic lab=t2}
N 880 260 850 260 {lab=nref}
C {devices/lab_pin.sym} 850 260 0 1 {name=l37 sig_type=std_logic lab=nref}
N 920 230 950 230 {lab=t3}
C {devices/lab_pin.sym} 950 230 0 0 {name=l38 sig_type=std_logic lab=t3}
N 920 260 950 260 {lab=vdd}
C {devices/lab_pin.sym} 950 260 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M57
W=0.42
L=10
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
N 1220 290 1250 290 {lab=t3}
C {devices/lab_pin.sym} 1250 290 0 0 {name=l40 sig_type=std_logic lab=t3}
N 1180 260 1150 260 {lab=nref}
C {devices/lab_pin.sym} 1150 260 0 1 {name=l41 sig_type=std_logic lab=nref}
N 1220 230 1250 230 {lab=vdd}
C {devices/lab_pin.sym} 1250 230 0 0 {name=l42 sig_type=std_logic lab=vdd}
N 1220 260 1250 260 {lab=vdd}
C {devices/lab_pin.sym} 1250 260 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M8
W=4
L=0.15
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
N 1520 290 1550 290 {lab=tailsw}
C {devices/lab_pin.sym} 1550 290 0 0 {name=l44 sig_type=std_logic lab=tailsw}
N 1480 260 1450 260 {lab=fastb}
C {devices/lab_pin.sym} 1450 260 0 1 {name=l45 sig_type=std_logic lab=fastb}
N 1520 230 1550 230 {lab=vdd}
C {devices/lab_pin.sym} 1550 230 0 0 {name=l46 sig_type=std_logic lab=vdd}
N 1520 260 1550 260 {lab=vdd}
C {devices/lab_pin.sym} 1550 260 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M9
W=40
L=1
nf=4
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
N 20 550 50 550 {lab=tail}
C {devices/lab_pin.sym} 50 550 0 0 {name=l48 sig_type=std_logic lab=tail}
N -20 520 -50 520 {lab=nref}
C {devices/lab_pin.sym} -50 520 0 1 {name=l49 sig_type=std_logic lab=nref}
N 20 490 50 490 {lab=tailsw}
C {devices/lab_pin.sym} 50 490 0 0 {name=l50 sig_type=std_logic lab=tailsw}
N 20 520 50 520 {lab=vdd}
C {devices/lab_pin.sym} 50 520 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {fast tail 12 ua, slews g off the clr park level} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=M10
W=4
L=2
nf=1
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
N 320 550 350 550 {lab=d1}
C {devices/lab_pin.sym} 350 550 0 0 {name=l52 sig_type=std_logic lab=d1}
N 280 520 250 520 {lab=held}
C {devices/lab_pin.sym} 250 520 0 1 {name=l53 sig_type=std_logic lab=held}
N 320 490 350 490 {lab=tail}
C {devices/lab_pin.sym} 350 490 0 0 {name=l54 sig_type=std_logic lab=tail}
N 320 520 350 520 {lab=tail}
C {devices/lab_pin.sym} 350 520 0 0 {name=l55 sig_type=std_logic lab=tail}
T {long lvt pair stays in weak inversion} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=M11
W=4
L=2
nf=1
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
N 620 550 650 550 {lab=d2}
C {devices/lab_pin.sym} 650 550 0 0 {name=l56 sig_type=std_logic lab=d2}
N 580 520 550 520 {lab=det}
C {devices/lab_pin.sym} 550 520 0 1 {name=l57 sig_type=std_logic lab=det}
N 620 490 650 490 {lab=tail}
C {devices/lab_pin.sym} 650 490 0 0 {name=l58 sig_type=std_logic lab=tail}
N 620 520 650 520 {lab=tail}
C {devices/lab_pin.sym} 650 520 0 0 {name=l59 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M12
W=0.5
L=0.15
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
N 920 490 950 490 {lab=d1}
C {devices/lab_pin.sym} 950 490 0 0 {name=l60 sig_type=std_logic lab=d1}
N 880 520 850 520 {lab=en}
C {devices/lab_pin.sym} 850 520 0 1 {name=l61 sig_type=std_logic lab=en}
N 920 550 950 550 {lab=f1}
C {devices/lab_pin.sym} 950 550 0 0 {name=l62 sig_type=std_logic lab=f1}
N 920 520 950 520 {lab=vss}
C {devices/lab_pin.sym} 950 520 0 0 {name=l63 sig_type=std_logic lab=vss}
T {pair drains reach the fold only while data is one} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M13
W=0.5
L=0.15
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
N 1220 490 1250 490 {lab=d2}
C {devices/lab_pin.sym} 1250 490 0 0 {name=l64 sig_type=std_logic lab=d2}
N 1180 520 1150 520 {lab=en}
C {devices/lab_pin.sym} 1150 520 0 1 {name=l65 sig_type=std_logic lab=en}
N 1220 550 1250 550 {lab=f2}
C {devices/lab_pin.sym} 1250 550 0 0 {name=l66 sig_type=std_logic lab=f2}
N 1220 520 1250 520 {lab=vss}
C {devices/lab_pin.sym} 1250 520 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M14
W=0.5
L=0.15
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
N 1520 490 1550 490 {lab=d1}
C {devices/lab_pin.sym} 1550 490 0 0 {name=l68 sig_type=std_logic lab=d1}
N 1480 520 1450 520 {lab=enb}
C {devices/lab_pin.sym} 1450 520 0 1 {name=l69 sig_type=std_logic lab=enb}
N 1520 550 1550 550 {lab=vss}
C {devices/lab_pin.sym} 1550 550 0 0 {name=l70 sig_type=std_logic lab=vss}
N 1520 520 1550 520 {lab=vss}
C {devices/lab_pin.sym} 1550 520 0 0 {name=l71 sig_type=std_logic lab=vss}
T {frozen: pair current dumped, g keeps its charge} 1440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M15
W=0.5
L=0.15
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
N 20 750 50 750 {lab=d2}
C {devices/lab_pin.sym} 50 750 0 0 {name=l72 sig_type=std_logic lab=d2}
N -20 780 -50 780 {lab=enb}
C {devices/lab_pin.sym} -50 780 0 1 {name=l73 sig_type=std_logic lab=enb}
N 20 810 50 810 {lab=vss}
C {devices/lab_pin.sym} 50 810 0 0 {name=l74 sig_type=std_logic lab=vss}
N 20 780 50 780 {lab=vss}
C {devices/lab_pin.sym} 50 780 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M16
W=0.42
L=10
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
N 320 750 350 750 {lab=f1}
C {devices/lab_pin.sym} 350 750 0 0 {name=l76 sig_type=std_logic lab=f1}
N 280 780 250 780 {lab=nsink}
C {devices/lab_pin.sym} 250 780 0 1 {name=l77 sig_type=std_logic lab=nsink}
N 320 810 350 810 {lab=s16}
C {devices/lab_pin.sym} 350 810 0 0 {name=l78 sig_type=std_logic lab=s16}
N 320 780 350 780 {lab=vss}
C {devices/lab_pin.sym} 350 780 0 0 {name=l79 sig_type=std_logic lab=vss}
T {slow fold sink, twice the slow tail} 240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=M54
W=0.42
L=10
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
N 620 750 650 750 {lab=s16}
C {devices/lab_pin.sym} 650 750 0 0 {name=l80 sig_type=std_logic lab=s16}
N 580 780 550 780 {lab=nsink}
C {devices/lab_pin.sym} 550 780 0 1 {name=l81 sig_type=std_logic lab=nsink}
N 620 810 650 810 {lab=vss}
C {devices/lab_pin.sym} 650 810 0 0 {name=l82 sig_type=std_logic lab=vss}
N 620 780 650 780 {lab=vss}
C {devices/lab_pin.sym} 650 780 0 0 {name=l83 sig_type=std_logic lab=vss}
T {stacked, the ss model bin at l = 20 is broken} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M17
W=0.42
L=10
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
N 920 750 950 750 {lab=f2}
C {devices/lab_pin.sym} 950 750 0 0 {name=l84 sig_type=std_logic lab=f2}
N 880 780 850 780 {lab=nsink}
C {devices/lab_pin.sym} 850 780 0 1 {name=l85 sig_type=std_logic lab=nsink}
N 920 810 950 810 {lab=s17}
C {devices/lab_pin.sym} 950 810 0 0 {name=l86 sig_type=std_logic lab=s17}
N 920 780 950 780 {lab=vss}
C {devices/lab_pin.sym} 950 780 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=M55
W=0.42
L=10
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
N 1220 750 1250 750 {lab=s17}
C {devices/lab_pin.sym} 1250 750 0 0 {name=l88 sig_type=std_logic lab=s17}
N 1180 780 1150 780 {lab=nsink}
C {devices/lab_pin.sym} 1150 780 0 1 {name=l89 sig_type=std_logic lab=nsink}
N 1220 810 1250 810 {lab=vss}
C {devices/lab_pin.sym} 1250 810 0 0 {name=l90 sig_type=std_logic lab=vss}
N 1220 780 1250 780 {lab=vss}
C {devices/lab_pin.sym} 1250 780 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=M18
W=40
L=1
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
N 1520 750 1550 750 {lab=ff1}
C {devices/lab_pin.sym} 1550 750 0 0 {name=l92 sig_type=std_logic lab=ff1}
N 1480 780 1450 780 {lab=nsink}
C {devices/lab_pin.sym} 1450 780 0 1 {name=l93 sig_type=std_logic lab=nsink}
N 1520 810 1550 810 {lab=vss}
C {devices/lab_pin.sym} 1550 810 0 0 {name=l94 sig_type=std_logic lab=vss}
N 1520 780 1550 780 {lab=vss}
C {devices/lab_pin.sym} 1550 780 0 0 {name=l95 sig_type=std_logic lab=vss}
T {fast fold sink, 24 ua} 1440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M19
W=40
L=1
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
N 20 1010 50 1010 {lab=ff2}
C {devices/lab_pin.sym} 50 1010 0 0 {name=l96 sig_type=std_logic lab=ff2}
N -20 1040 -50 1040 {lab=nsink}
C {devices/lab_pin.sym} -50 1040 0 1 {name=l97 sig_type=std_logic lab=nsink}
N 20 1070 50 1070 {lab=vss}
C {devices/lab_pin.sym} 50 1070 0 0 {name=l98 sig_type=std_logic lab=vss}
N 20 1040 50 1040 {lab=vss}
C {devices/lab_pin.sym} 50 1040 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M20
W=4
L=0.15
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
N 320 1010 350 1010 {lab=ff1}
C {devices/lab_pin.sym} 350 1010 0 0 {name=l100 sig_type=std_logic lab=ff1}
N 280 1040 250 1040 {lab=fast}
C {devices/lab_pin.sym} 250 1040 0 1 {name=l101 sig_type=std_logic lab=fast}
N 320 1070 350 1070 {lab=f1}
C {devices/lab_pin.sym} 350 1070 0 0 {name=l102 sig_type=std_logic lab=f1}
N 320 1040 350 1040 {lab=vss}
C {devices/lab_pin.sym} 350 1040 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=M21
W=4
L=0.15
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
N 620 1010 650 1010 {lab=ff2}
C {devices/lab_pin.sym} 650 1010 0 0 {name=l104 sig_type=std_logic lab=ff2}
N 580 1040 550 1040 {lab=fast}
C {devices/lab_pin.sym} 550 1040 0 1 {name=l105 sig_type=std_logic lab=fast}
N 620 1070 650 1070 {lab=f2}
C {devices/lab_pin.sym} 650 1070 0 0 {name=l106 sig_type=std_logic lab=f2}
N 620 1040 650 1040 {lab=vss}
C {devices/lab_pin.sym} 650 1040 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=M22
W=20
L=1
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
N 920 1010 950 1010 {lab=m1}
C {devices/lab_pin.sym} 950 1010 0 0 {name=l108 sig_type=std_logic lab=m1}
N 880 1040 850 1040 {lab=vcas}
C {devices/lab_pin.sym} 850 1040 0 1 {name=l109 sig_type=std_logic lab=vcas}
N 920 1070 950 1070 {lab=f1}
C {devices/lab_pin.sym} 950 1070 0 0 {name=l110 sig_type=std_logic lab=f1}
N 920 1040 950 1040 {lab=vss}
C {devices/lab_pin.sym} 950 1040 0 0 {name=l111 sig_type=std_logic lab=vss}
T {fold cascodes, wide for the fast fold current} 840 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=M23
W=20
L=1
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
N 1220 1010 1250 1010 {lab=g}
C {devices/lab_pin.sym} 1250 1010 0 0 {name=l112 sig_type=std_logic lab=g}
N 1180 1040 1150 1040 {lab=vcas}
C {devices/lab_pin.sym} 1150 1040 0 1 {name=l113 sig_type=std_logic lab=vcas}
N 1220 1070 1250 1070 {lab=f2}
C {devices/lab_pin.sym} 1250 1070 0 0 {name=l114 sig_type=std_logic lab=f2}
N 1220 1040 1250 1040 {lab=vss}
C {devices/lab_pin.sym} 1250 1040 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=M24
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
N 1520 1070 1550 1070 {lab=m1}
C {devices/lab_pin.sym} 1550 1070 0 0 {name=l116 sig_type=std_logic lab=m1}
N 1480 1040 1450 1040 {lab=m1}
C {devices/lab_pin.sym} 1450 1040 0 1 {name=l117 sig_type=std_logic lab=m1}
N 1520 1010 1550 1010 {lab=vdd}
C {devices/lab_pin.sym} 1550 1010 0 0 {name=l118 sig_type=std_logic lab=vdd}
N 1520 1040 1550 1040 {lab=vdd}
C {devices/lab_pin.sym} 1550 1040 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {top mirror, wide so the clr park leaves m26 near 10 na} 1440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M25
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
N 20 1330 50 1330 {lab=g}
C {devices/lab_pin.sym} 50 1330 0 0 {name=l120 sig_type=std_logic lab=g}
N -20 1300 -50 1300 {lab=m1}
C {devices/lab_pin.sym} -50 1300 0 1 {name=l121 sig_type=std_logic lab=m1}
N 20 1270 50 1270 {lab=vdd}
C {devices/lab_pin.sym} 50 1270 0 0 {name=l122 sig_type=std_logic lab=vdd}
N 20 1300 50 1300 {lab=vdd}
C {devices/lab_pin.sym} 50 1300 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=M26
W=0.42
L=2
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
N 320 1330 350 1330 {lab=held}
C {devices/lab_pin.sym} 350 1330 0 0 {name=l124 sig_type=std_logic lab=held}
N 280 1300 250 1300 {lab=g}
C {devices/lab_pin.sym} 250 1300 0 1 {name=l125 sig_type=std_logic lab=g}
N 320 1270 350 1270 {lab=vdd}
C {devices/lab_pin.sym} 350 1270 0 0 {name=l126 sig_type=std_logic lab=vdd}
N 320 1300 350 1300 {lab=vdd}
C {devices/lab_pin.sym} 350 1300 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {charger, near weak inversion at the divider leak} 240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=M27
W=4
L=0.5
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
N 620 1330 650 1330 {lab=held}
C {devices/lab_pin.sym} 650 1330 0 0 {name=l128 sig_type=std_logic lab=held}
N 580 1300 550 1300 {lab=pfon}
C {devices/lab_pin.sym} 550 1300 0 1 {name=l129 sig_type=std_logic lab=pfon}
N 620 1270 650 1270 {lab=pfdrain}
C {devices/lab_pin.sym} 650 1270 0 0 {name=l130 sig_type=std_logic lab=pfdrain}
N 620 1300 650 1300 {lab=vdd}
C {devices/lab_pin.sym} 650 1300 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {drain switch, small so its charge barely moves held, long for low leakage when off} 540 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=M28
W=27
L=0.5
nf=3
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
N 920 1330 950 1330 {lab=pfdrain}
C {devices/lab_pin.sym} 950 1330 0 0 {name=l132 sig_type=std_logic lab=pfdrain}
N 880 1300 850 1300 {lab=g}
C {devices/lab_pin.sym} 850 1300 0 1 {name=l133 sig_type=std_logic lab=g}
N 920 1270 950 1270 {lab=vdd}
C {devices/lab_pin.sym} 950 1270 0 0 {name=l134 sig_type=std_logic lab=vdd}
N 920 1300 950 1300 {lab=vdd}
C {devices/lab_pin.sym} 950 1300 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {fast charger, 255 times m26 to match the fast bleed, short to unload g} 840 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=M29
W=0.5
L=0.15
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
N 1220 1330 1250 1330 {lab=g}
C {devices/lab_pin.sym} 1250 1330 0 0 {name=l136 sig_type=std_logic lab=g}
N 1180 1300 1150 1300 {lab=clrb}
C {devices/lab_pin.sym} 1150 1300 0 1 {name=l137 sig_type=std_logic lab=clrb}
N 1220 1270 1250 1270 {lab=m1}
C {devices/lab_pin.sym} 1250 1270 0 0 {name=l138 sig_type=std_logic lab=m1}
N 1220 1300 1250 1300 {lab=vdd}
C {devices/lab_pin.sym} 1250 1300 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {clr parks g at the mirror diode so m26 is nearly off} 1140 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X
}
N 1500 1270 1500 1250 {lab=g}
C {devices/lab_pin.sym} 1500 1250 0 1 {name=l140 sig_type=std_logic lab=g}
N 1500 1330 1500 1350 {lab=held}
C {devices/lab_pin.sym} 1500 1350 0 1 {name=l141 sig_type=std_logic lab=held}
T {miller cap 0.5 pf, a quarter of the hold cap} 1440 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M30
W=12.8
L=1
nf=2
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
N 20 1590 50 1590 {lab=fat}
C {devices/lab_pin.sym} 50 1590 0 0 {name=l142 sig_type=std_logic lab=fat}
N -20 1560 -50 1560 {lab=nref}
C {devices/lab_pin.sym} -50 1560 0 1 {name=l143 sig_type=std_logic lab=nref}
N 20 1530 50 1530 {lab=vdd}
C {devices/lab_pin.sym} 50 1530 0 0 {name=l144 sig_type=std_logic lab=vdd}
N 20 1560 50 1560 {lab=vdd}
C {devices/lab_pin.sym} 50 1560 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {attack pair tail 8 ua} -60 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1560 0 0 {name=M31
W=40
L=0.5
nf=4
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
N 320 1590 350 1590 {lab=vss}
C {devices/lab_pin.sym} 350 1590 0 0 {name=l146 sig_type=std_logic lab=vss}
N 280 1560 250 1560 {lab=det}
C {devices/lab_pin.sym} 250 1560 0 1 {name=l147 sig_type=std_logic lab=det}
N 320 1530 350 1530 {lab=fat}
C {devices/lab_pin.sym} 350 1530 0 0 {name=l148 sig_type=std_logic lab=fat}
N 320 1560 350 1560 {lab=fat}
C {devices/lab_pin.sym} 350 1560 0 0 {name=l149 sig_type=std_logic lab=fat}
T {wide so the attack pair stays in weak inversion} 240 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1560 0 0 {name=M32
W=40
L=0.5
nf=4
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
N 620 1590 650 1590 {lab=fn}
C {devices/lab_pin.sym} 650 1590 0 0 {name=l150 sig_type=std_logic lab=fn}
N 580 1560 550 1560 {lab=held}
C {devices/lab_pin.sym} 550 1560 0 1 {name=l151 sig_type=std_logic lab=held}
N 620 1530 650 1530 {lab=fat}
C {devices/lab_pin.sym} 650 1530 0 0 {name=l152 sig_type=std_logic lab=fat}
N 620 1560 650 1560 {lab=fat}
C {devices/lab_pin.sym} 650 1560 0 0 {name=l153 sig_type=std_logic lab=fat}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1560 0 0 {name=M33
W=5
L=0.5
nf=1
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
N 920 1530 950 1530 {lab=fn}
C {devices/lab_pin.sym} 950 1530 0 0 {name=l154 sig_type=std_logic lab=fn}
N 880 1560 850 1560 {lab=fn}
C {devices/lab_pin.sym} 850 1560 0 1 {name=l155 sig_type=std_logic lab=fn}
N 920 1590 950 1590 {lab=vss}
C {devices/lab_pin.sym} 950 1590 0 0 {name=l156 sig_type=std_logic lab=vss}
N 920 1560 950 1560 {lab=vss}
C {devices/lab_pin.sym} 950 1560 0 0 {name=l157 sig_type=std_logic lab=vss}
T {lvt diode leaves the pair drain room at held = 0.1 v} 840 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1560 0 0 {name=M34
W=20
L=0.5
nf=4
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
N 1220 1530 1250 1530 {lab=p}
C {devices/lab_pin.sym} 1250 1530 0 0 {name=l158 sig_type=std_logic lab=p}
N 1180 1560 1150 1560 {lab=fn}
C {devices/lab_pin.sym} 1150 1560 0 1 {name=l159 sig_type=std_logic lab=fn}
N 1220 1590 1250 1590 {lab=vss}
C {devices/lab_pin.sym} 1250 1590 0 0 {name=l160 sig_type=std_logic lab=vss}
N 1220 1560 1250 1560 {lab=vss}
C {devices/lab_pin.sym} 1250 1560 0 0 {name=l161 sig_type=std_logic lab=vss}
T {four times the held side current} 1140 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1560 0 0 {name=M35
W=32
L=1
nf=4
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
N 1520 1590 1550 1590 {lab=p}
C {devices/lab_pin.sym} 1550 1590 0 0 {name=l162 sig_type=std_logic lab=p}
N 1480 1560 1450 1560 {lab=nref}
C {devices/lab_pin.sym} 1450 1560 0 1 {name=l163 sig_type=std_logic lab=nref}
N 1520 1530 1550 1530 {lab=vdd}
C {devices/lab_pin.sym} 1550 1530 0 0 {name=l164 sig_type=std_logic lab=vdd}
N 1520 1560 1550 1560 {lab=vdd}
C {devices/lab_pin.sym} 1550 1560 0 0 {name=l165 sig_type=std_logic lab=vdd}
T {threshold current sets the attack margin} 1440 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=M36
W=1
L=0.25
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
N 20 1850 50 1850 {lab=p}
C {devices/lab_pin.sym} 50 1850 0 0 {name=l166 sig_type=std_logic lab=p}
N -20 1820 -50 1820 {lab=p}
C {devices/lab_pin.sym} -50 1820 0 1 {name=l167 sig_type=std_logic lab=p}
N 20 1790 50 1790 {lab=vdd}
C {devices/lab_pin.sym} 50 1790 0 0 {name=l168 sig_type=std_logic lab=vdd}
N 20 1820 50 1820 {lab=vdd}
C {devices/lab_pin.sym} 50 1820 0 0 {name=l169 sig_type=std_logic lab=vdd}
T {l = 0.25 keeps p fast with little off leakage at ff_hot} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1820 0 0 {name=M37
W=24
L=0.25
nf=3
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
N 320 1850 350 1850 {lab=held}
C {devices/lab_pin.sym} 350 1850 0 0 {name=l170 sig_type=std_logic lab=held}
N 280 1820 250 1820 {lab=p}
C {devices/lab_pin.sym} 250 1820 0 1 {name=l171 sig_type=std_logic lab=p}
N 320 1790 350 1790 {lab=vdd}
C {devices/lab_pin.sym} 350 1790 0 0 {name=l172 sig_type=std_logic lab=vdd}
N 320 1820 350 1820 {lab=vdd}
C {devices/lab_pin.sym} 350 1820 0 0 {name=l173 sig_type=std_logic lab=vdd}
T {attack charger, 24 times the excess} 240 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=M38
W=1
L=0.15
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
N 620 1850 650 1850 {lab=p}
C {devices/lab_pin.sym} 650 1850 0 0 {name=l174 sig_type=std_logic lab=p}
N 580 1820 550 1820 {lab=clrb}
C {devices/lab_pin.sym} 550 1820 0 1 {name=l175 sig_type=std_logic lab=clrb}
N 620 1790 650 1790 {lab=vdd}
C {devices/lab_pin.sym} 650 1790 0 0 {name=l176 sig_type=std_logic lab=vdd}
N 620 1820 650 1820 {lab=vdd}
C {devices/lab_pin.sym} 650 1820 0 0 {name=l177 sig_type=std_logic lab=vdd}
T {attack off during clr} 540 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=M39
W=0.5
L=0.15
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
N 920 1790 950 1790 {lab=clrb}
C {devices/lab_pin.sym} 950 1790 0 0 {name=l178 sig_type=std_logic lab=clrb}
N 880 1820 850 1820 {lab=clr}
C {devices/lab_pin.sym} 850 1820 0 1 {name=l179 sig_type=std_logic lab=clr}
N 920 1850 950 1850 {lab=vss}
C {devices/lab_pin.sym} 950 1850 0 0 {name=l180 sig_type=std_logic lab=vss}
N 920 1820 950 1820 {lab=vss}
C {devices/lab_pin.sym} 950 1820 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1820 0 0 {name=M40
W=1
L=0.15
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
N 1220 1850 1250 1850 {lab=clrb}
C {devices/lab_pin.sym} 1250 1850 0 0 {name=l182 sig_type=std_logic lab=clrb}
N 1180 1820 1150 1820 {lab=clr}
C {devices/lab_pin.sym} 1150 1820 0 1 {name=l183 sig_type=std_logic lab=clr}
N 1220 1790 1250 1790 {lab=vdd}
C {devices/lab_pin.sym} 1250 1790 0 0 {name=l184 sig_type=std_logic lab=vdd}
N 1220 1820 1250 1820 {lab=vdd}
C {devices/lab_pin.sym} 1250 1820 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=M41
W=0.5
L=0.15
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
N 1520 1790 1550 1790 {lab=fastb}
C {devices/lab_pin.sym} 1550 1790 0 0 {name=l186 sig_type=std_logic lab=fastb}
N 1480 1820 1450 1820 {lab=fast}
C {devices/lab_pin.sym} 1450 1820 0 1 {name=l187 sig_type=std_logic lab=fast}
N 1520 1850 1550 1850 {lab=vss}
C {devices/lab_pin.sym} 1550 1850 0 0 {name=l188 sig_type=std_logic lab=vss}
N 1520 1820 1550 1820 {lab=vss}
C {devices/lab_pin.sym} 1550 1820 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M42
W=1
L=0.15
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
N 20 2110 50 2110 {lab=fastb}
C {devices/lab_pin.sym} 50 2110 0 0 {name=l190 sig_type=std_logic lab=fastb}
N -20 2080 -50 2080 {lab=fast}
C {devices/lab_pin.sym} -50 2080 0 1 {name=l191 sig_type=std_logic lab=fast}
N 20 2050 50 2050 {lab=vdd}
C {devices/lab_pin.sym} 50 2050 0 0 {name=l192 sig_type=std_logic lab=vdd}
N 20 2080 50 2080 {lab=vdd}
C {devices/lab_pin.sym} 50 2080 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2080 0 0 {name=M43
W=0.5
L=0.15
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
N 320 2050 350 2050 {lab=enb}
C {devices/lab_pin.sym} 350 2050 0 0 {name=l194 sig_type=std_logic lab=enb}
N 280 2080 250 2080 {lab=gate}
C {devices/lab_pin.sym} 250 2080 0 1 {name=l195 sig_type=std_logic lab=gate}
N 320 2110 350 2110 {lab=mid_nand}
C {devices/lab_pin.sym} 350 2110 0 0 {name=l196 sig_type=std_logic lab=mid_nand}
N 320 2080 350 2080 {lab=vss}
C {devices/lab_pin.sym} 350 2080 0 0 {name=l197 sig_type=std_logic lab=vss}
T {enable is gate and not clr} 240 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2080 0 0 {name=M44
W=0.5
L=0.15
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
N 620 2050 650 2050 {lab=mid_nand}
C {devices/lab_pin.sym} 650 2050 0 0 {name=l198 sig_type=std_logic lab=mid_nand}
N 580 2080 550 2080 {lab=clrb}
C {devices/lab_pin.sym} 550 2080 0 1 {name=l199 sig_type=std_logic lab=clrb}
N 620 2110 650 2110 {lab=vss}
C {devices/lab_pin.sym} 650 2110 0 0 {name=l200 sig_type=std_logic lab=vss}
N 620 2080 650 2080 {lab=vss}
C {devices/lab_pin.sym} 650 2080 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2080 0 0 {name=M45
W=1
L=0.15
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
N 920 2110 950 2110 {lab=enb}
C {devices/lab_pin.sym} 950 2110 0 0 {name=l202 sig_type=std_logic lab=enb}
N 880 2080 850 2080 {lab=gate}
C {devices/lab_pin.sym} 850 2080 0 1 {name=l203 sig_type=std_logic lab=gate}
N 920 2050 950 2050 {lab=vdd}
C {devices/lab_pin.sym} 950 2050 0 0 {name=l204 sig_type=std_logic lab=vdd}
N 920 2080 950 2080 {lab=vdd}
C {devices/lab_pin.sym} 950 2080 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=M46
W=1
L=0.15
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
N 1220 2110 1250 2110 {lab=enb}
C {devices/lab_pin.sym} 1250 2110 0 0 {name=l206 sig_type=std_logic lab=enb}
N 1180 2080 1150 2080 {lab=clrb}
C {devices/lab_pin.sym} 1150 2080 0 1 {name=l207 sig_type=std_logic lab=clrb}
N 1220 2050 1250 2050 {lab=vdd}
C {devices/lab_pin.sym} 1250 2050 0 0 {name=l208 sig_type=std_logic lab=vdd}
N 1220 2080 1250 2080 {lab=vdd}
C {devices/lab_pin.sym} 1250 2080 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2080 0 0 {name=M47
W=0.5
L=0.15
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
N 1520 2050 1550 2050 {lab=en}
C {devices/lab_pin.sym} 1550 2050 0 0 {name=l210 sig_type=std_logic lab=en}
N 1480 2080 1450 2080 {lab=enb}
C {devices/lab_pin.sym} 1450 2080 0 1 {name=l211 sig_type=std_logic lab=enb}
N 1520 2110 1550 2110 {lab=vss}
C {devices/lab_pin.sym} 1550 2110 0 0 {name=l212 sig_type=std_logic lab=vss}
N 1520 2080 1550 2080 {lab=vss}
C {devices/lab_pin.sym} 1550 2080 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=M48
W=1
L=0.15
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
N 20 2370 50 2370 {lab=en}
C {devices/lab_pin.sym} 50 2370 0 0 {name=l214 sig_type=std_logic lab=en}
N -20 2340 -50 2340 {lab=enb}
C {devices/lab_pin.sym} -50 2340 0 1 {name=l215 sig_type=std_logic lab=enb}
N 20 2310 50 2310 {lab=vdd}
C {devices/lab_pin.sym} 50 2310 0 0 {name=l216 sig_type=std_logic lab=vdd}
N 20 2340 50 2340 {lab=vdd}
C {devices/lab_pin.sym} 50 2340 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=M50
W=0.5
L=0.15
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
N 320 2310 350 2310 {lab=pfon}
C {devices/lab_pin.sym} 350 2310 0 0 {name=l218 sig_type=std_logic lab=pfon}
N 280 2340 250 2340 {lab=fast}
C {devices/lab_pin.sym} 250 2340 0 1 {name=l219 sig_type=std_logic lab=fast}
N 320 2370 350 2370 {lab=vss}
C {devices/lab_pin.sym} 350 2370 0 0 {name=l220 sig_type=std_logic lab=vss}
N 320 2340 350 2340 {lab=vss}
C {devices/lab_pin.sym} 350 2340 0 0 {name=l221 sig_type=std_logic lab=vss}
T {fast charger on during clr and fast} 240 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2340 0 0 {name=M51
W=0.5
L=0.15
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
N 620 2310 650 2310 {lab=pfon}
C {devices/lab_pin.sym} 650 2310 0 0 {name=l222 sig_type=std_logic lab=pfon}
N 580 2340 550 2340 {lab=clr}
C {devices/lab_pin.sym} 550 2340 0 1 {name=l223 sig_type=std_logic lab=clr}
N 620 2370 650 2370 {lab=vss}
C {devices/lab_pin.sym} 650 2370 0 0 {name=l224 sig_type=std_logic lab=vss}
N 620 2340 650 2340 {lab=vss}
C {devices/lab_pin.sym} 650 2340 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2340 0 0 {name=M52
W=1
L=0.15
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
N 920 2370 950 2370 {lab=pfon}
C {devices/lab_pin.sym} 950 2370 0 0 {name=l226 sig_type=std_logic lab=pfon}
N 880 2340 850 2340 {lab=fast}
C {devices/lab_pin.sym} 850 2340 0 1 {name=l227 sig_type=std_logic lab=fast}
N 920 2310 950 2310 {lab=pnor}
C {devices/lab_pin.sym} 950 2310 0 0 {name=l228 sig_type=std_logic lab=pnor}
N 920 2340 950 2340 {lab=vdd}
C {devices/lab_pin.sym} 950 2340 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2340 0 0 {name=M53
W=1
L=0.15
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
N 1220 2370 1250 2370 {lab=pnor}
C {devices/lab_pin.sym} 1250 2370 0 0 {name=l230 sig_type=std_logic lab=pnor}
N 1180 2340 1150 2340 {lab=clr}
C {devices/lab_pin.sym} 1150 2340 0 1 {name=l231 sig_type=std_logic lab=clr}
N 1220 2310 1250 2310 {lab=vdd}
C {devices/lab_pin.sym} 1250 2310 0 0 {name=l232 sig_type=std_logic lab=vdd}
N 1220 2340 1250 2340 {lab=vdd}
C {devices/lab_pin.sym} 1250 2340 0 0 {name=l233 sig_type=std_logic lab=vdd}
