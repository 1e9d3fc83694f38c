agc stages in series into the rectifier, gain at 480 MHz in each state

.param lo1=0 lo2=0

vsup vdd 0 {vdd}
vgnd vss 0 0
vlo1 lo1 vss {lo1*vdd}
vlo2 lo2 vss {lo2*vdd}

* bias with its window branch
iref vdd iref 10u
rref vdd iref 10meg
xbias vdd vss iref iw ib1 ib2 ibr ibd ibp b6 b7 b8 b9 b10 bias
rw iw zb 40k
vzb zb vss 0.1

* 50 ohm source into the on-chip termination
vsrc src vss dc 0 ac 1
rsrc src rfin 50
xrterm rfin vss sky130_fd_pr__res_generic_po W=4 L=4.1 m=1
xrtermn in1n vss sky130_fd_pr__res_generic_po W=4 L=4.1 m=1

xstage1 vdd vss rfin in1n o1p o1n lo1 ib1 agc_stage1
xstage2 vdd vss o1p o1n o2p o2n lo2 ib2 agc_stage2

.include $ROOT/benches/lib/stage2_load.spice

.control
set num_threads=1
ac lin 1 480e6 480e6
let gain1_hi_db = real(db(v(o1p) - v(o1n)) - db(v(rfin) - v(in1n)))
let gain2_hi_db = real(db(v(o2p) - v(o2n)) - db(v(o1p) - v(o1n)))
let gain40_db = real(db(v(o2p) - v(o2n)) - db(v(rfin) - v(in1n)))
set g1h = $&gain1_hi_db
set g2h = $&gain2_hi_db
set g40 = $&gain40_db

alterparam lo1=1
alterparam lo2=1
reset
ac lin 1 480e6 480e6
let gain1_lo_db = real(db(v(o1p) - v(o1n)) - db(v(rfin) - v(in1n)))
let gain2_lo_db = real(db(v(o2p) - v(o2n)) - db(v(o1p) - v(o1n)))
let gain0_db = real(db(v(o2p) - v(o2n)) - db(v(rfin) - v(in1n)))

let gain1_hi_db = $g1h
let gain2_hi_db = $g2h
let gain40_db = $g40
let step1_db = gain1_hi_db - gain1_lo_db
let step2_db = gain2_hi_db - gain2_lo_db
print gain1_hi_db gain1_lo_db gain2_hi_db gain2_lo_db
print step1_db step2_db gain40_db gain0_db
.endc
.end
