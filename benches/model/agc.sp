agc stages in series into the rectifier and both detectors, gain at 480 MHz at each setting
.include @HEADER@
.include @NETLIST@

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

.include @ROOT@/benches/lib/stage2_load.spice

.control
set num_threads=1
ac lin 1 480e6 480e6
let gain_db = real(db(v(o2p) - v(o2n)) - db(v(rfin) - v(in1n)))
echo "gain 40 $&gain_db"

* stage 1 steps down first
alterparam lo1=1
reset
ac lin 1 480e6 480e6
let gain_db = real(db(v(o2p) - v(o2n)) - db(v(rfin) - v(in1n)))
echo "gain 20 $&gain_db"

alterparam lo2=1
reset
ac lin 1 480e6 480e6
let gain_db = real(db(v(o2p) - v(o2n)) - db(v(rfin) - v(in1n)))
echo "gain 0 $&gain_db"
.endc
.end
