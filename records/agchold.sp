agchold: the -48 to -8 dBm step through ook_rx, logic acting, watched for 800 bits after the step
.include $ROOT/spice/ook_afe.spice
.include $ROOT/spice/ook_rx.spice
.include $ROOT/build/stim/agchold.spice
.include $ROOT/benches/lib/rx_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid) v(xrx.above) v(xrx.below)
+ v(xrx.xafe.tap_lo)
* 800 bits after the step at 1.0 us (ook::agchold_bits)
tran 20p 21.05u 0 70p
wrdata agchold.txt v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid)
+ v(xrx.above) v(xrx.below) v(xrx.xafe.tap_lo)
.endc
.end
