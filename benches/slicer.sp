slicer: delay at 10 mV overdrive at the lowest and highest common mode, and supply current of each slicer
.param cm_lo=0.1 cm_hi=0.65 overdrive=10m

vdd vdd 0 {vdd}

* reference current and the real bias cell, which feeds both slicers as in ook_afe
iref vdd iref 10u
rref vdd iref 10meg
xbias vdd 0 iref iw ib_agc1 ib_agc2 ib_rect ib_det ib_rep ib_hold ib_buf ib_sd ib_sh ib_sl bias
vsd ib_sd 0 0

* each slicer on its own supply sense
vslo vdd vdd_lo 0
vshi vdd vdd_hi 0

* inputs through 1 kohm: inp steps by twice the overdrive across inn at 300 ns and back at 340 ns
vplo plo 0 pwl(0 {cm_lo - overdrive} 300n {cm_lo - overdrive} 300.1n {cm_lo + overdrive} 340n {cm_lo + overdrive}
+ 340.1n {cm_lo - overdrive})
vnlo nlo 0 {cm_lo}
rplo plo inp_lo 1k
rnlo nlo inn_lo 1k
xlo vdd_lo 0 inp_lo inn_lo out_lo ib_sl slicer

vphi phi 0 pwl(0 {cm_hi - overdrive} 300n {cm_hi - overdrive} 300.1n {cm_hi + overdrive} 340n {cm_hi + overdrive}
+ 340.1n {cm_hi - overdrive})
vnhi nhi 0 {cm_hi}
rphi phi inp_hi 1k
rnhi nhi inn_hi 1k
xhi vdd_hi 0 inp_hi inn_hi out_hi ib_sh slicer

ehalf half 0 vdd 0 0.5

* the data slicer's load, a kit inverter and 20 fF, on both
xinvlo out_lo 0 0 vdd vdd load_lo sky130_fd_sc_hd__inv_1
clo out_lo 0 20f
xinvhi out_hi 0 0 vdd vdd load_hi sky130_fd_sc_hd__inv_1
chi out_hi 0 20f

.control
set num_threads=1
save v(inp_lo) v(inn_lo) v(out_lo) v(inp_hi) v(inn_hi) v(out_hi) v(half) i(vslo) i(vshi) i(vsd)
tran 5p 400n 0 5p

* a failed measure keeps its old value, so every output time starts a second late
let in_rise = 0
let in_fall = 0
let out_rise = 1
let out_fall = 1
meas tran in_rise when v(inp_lo)=v(inn_lo) rise=1 from=290n
meas tran in_fall when v(inp_lo)=v(inn_lo) fall=1 from=330n
meas tran out_rise when v(out_lo)=v(half) rise=1 from=290n
meas tran out_fall when v(out_lo)=v(half) fall=1 from=330n
let delay_lo_ns = 1e9 * max(out_rise - in_rise, out_fall - in_fall)
echo "delay_lo_ns = $&delay_lo_ns"

let in_rise = 0
let in_fall = 0
let out_rise = 1
let out_fall = 1
meas tran in_rise when v(inp_hi)=v(inn_hi) rise=1 from=290n
meas tran in_fall when v(inp_hi)=v(inn_hi) fall=1 from=330n
meas tran out_rise when v(out_hi)=v(half) rise=1 from=290n
meas tran out_fall when v(out_hi)=v(half) fall=1 from=330n
let delay_hi_ns = 1e9 * max(out_rise - in_rise, out_fall - in_fall)
echo "delay_hi_ns = $&delay_hi_ns"

* supply current with the output high, ib included
let supply_lo = -1
let supply_hi = -1
meas tran supply_lo avg i(vslo) from=320n to=338n
meas tran supply_hi avg i(vshi) from=320n to=338n
let ib = -1
meas tran ib avg i(vsd) from=320n to=338n
let slicer_ua = 1e6 * (max(supply_lo, supply_hi) + ib)
echo "slicer_ua = $&slicer_ua"
.endc
.end
