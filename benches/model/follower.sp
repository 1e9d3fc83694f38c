follower stack of pkdet: I-V to the stack node and to hold, idle sink, fall of det
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vin in step 0
vstep step 0 dc 0 pwl(0 1 50n 1 51n 0)
vret ret 0 0
iib vdd ib 0
xdut vdd 0 in out ret ib pkdet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I-V with the idle sink off and ret at vss, as in ook_core
dc vin 0 1.5 2m
let current = -i(vsup)
let follower = v(in) - v(xdut.stack)
let stack = v(in) - v(xdut.hold)
let hold = v(xdut.hold)
wrdata iv.txt current follower stack hold

* idle sink at 10 uA of ib, once near the zero level and once saturated, with the follower off
alter iib dc = 10u
alter vret dc = 0.1
tran 1n 200n
let sink = -i(vret)
let hold = v(xdut.hold)
wrdata sink_low.txt sink hold
alter vret dc = 0.5
tran 1n 200n
let sink = -i(vret)
let hold = v(xdut.hold)
wrdata sink_high.txt sink hold

* fall of det from a settled level with the sink off, so that it falls toward ret alone
alter iib dc = 0
alter vret dc = 0
tran 10p 150n 0 10p
wrdata fall.txt v(out)
.endc
.end
