prbs48: the -48 dBm link through ook_rx from reset, logic acting
.include $ROOT/spice/ook_afe.spice
.include $ROOT/spice/ook_rx.spice
.include $ROOT/build/stim/prbs48.spice
.include $ROOT/benches/lib/rx_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(gain1) v(gain0) i(vsense) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid) v(xrx.xafe.o2p) v(xrx.xafe.o2n)
+ v(xrx.fast)
tran 20p 1.75u 0 50p

* segment from 700 ns: seven ones at bits 0 to 6, six zeros at bits 7 to 12
meas tran idd_mean avg i(vsense) from=700n to=1700n
let agc_out = v(xrx.xafe.o2p) - v(xrx.xafe.o2n)
let det_step = v(xrx.xafe.det) - v(xrx.xafe.zb)
meas tran a48_pp pp agc_out from=750n to=870n
meas tran one_level avg det_step from=800n to=870n
meas tran zero_level avg det_step from=970n to=1020n
let idd_ma = idd_mean * 1e3
let a48_mv = a48_pp * 500
let step_mv = (one_level - zero_level) * 1e3
echo "idd_ma = $&idd_ma"
echo "a48_mv = $&a48_mv"
echo "step_mv = $&step_mv"
wrdata prbs48.txt v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid)
+ v(xrx.fast)
.endc
.end
