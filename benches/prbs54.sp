prbs54: the -54 dBm link through ook_rx from reset, logic acting
.include $ROOT/spice/ook_afe.spice
.include $ROOT/spice/ook_rx.spice
.include $ROOT/build/stim/prbs54.spice
.include $ROOT/benches/lib/rx_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid)
tran 20p 1.75u 0 70p

* segment from 700 ns: seven ones at bits 0 to 6, six zeros at bits 7 to 12
let det_step = v(xrx.xafe.det) - v(xrx.xafe.zb)
meas tran one_level avg det_step from=800n to=870n
meas tran zero_level avg det_step from=970n to=1020n
let step_mv = (one_level - zero_level) * 1e3
echo "step_mv = $&step_mv"
wrdata prbs54.txt v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid)
.endc
.end
