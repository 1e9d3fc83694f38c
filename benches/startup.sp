bias start-up from a supply ramp with the real block loads

vsup vdd 0 pwl(0 0 10u {vdd} 14u {vdd})
vgnd vss 0 0

* iref from the system, ramping with the supply
iref vdd iref pwl(0 0 10u 10u)
rref vdd iref 10meg

xbias vdd vss iref iw b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 bias

* window ladder
vm0 iw iwl 0
rw iwl zb 40k
vzb zb vss 0.1

* block diodes, each through its own current sense
vm1 b1 d1 0
xd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vm2 b2 d2 0
xd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vm3 b3 d3 0
xd3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vm4 b4 d4 0
xd4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vm5 b5 d5 0
xd5 d5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vm6 b6 d6 0
xd6 d6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vm7 b7 d7 0
xd7 d7 d7 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vm8 b8 d8 0
xd8 d8 d8 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vm9 b9 d9 0
xd9 d9 d9 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vm10 b10 d10 0
xd10 d10 d10 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

.control
set num_threads=1
save vdd i(vsup) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) v(b1) v(iw) v(iref)
tran 5n 14u 0 5n

* final current is the mean over the last 2 us at full supply
* the ramp is linear, so vdd passes 90 % at 9 us
let t90 = 9u
let start = 0
let worst = 0
let ntotal = 11
let nsettled = 0
foreach branch vm0 vm1 vm2 vm3 vm4 vm5 vm6 vm7 vm8 vm9 vm10
  let ib = i($branch)
  let ifinal = 0
  let tout = -1
  let late = 1
  meas tran ifinal avg ib from=12u to=14u
  let dev = abs(ib/(ifinal + 1e-15) - 1)
  meas tran tout when dev=0.05 fall=last
  meas tran late max dev from=11u to=14u
  if tout > 0 & late < 0.05 & ifinal > 1u
    let nsettled = nsettled + 1
    if tout > worst
      let worst = tout
    end
  end
  echo branch $branch final $&ifinal left 5 % at $&tout
end
let start_us = (worst - t90)/1e-6
let isupply = -i(vsup)
meas tran idd_ua avg isupply from=12u to=14u
let idd_ua = idd_ua/1e-6
if nsettled = ntotal
  print start_us
else
  echo start_us = failed, a branch never reached 5 % of its final current
end
print idd_ua
.endc
.end
