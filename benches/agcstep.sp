agcstep: a -48 to -8 dBm step through ook_rx, logic acting
.include $ROOT/spice/ook_afe.spice
.include $ROOT/spice/ook_rx.spice
.include $ROOT/build/stim/agcstep.spice
.include $ROOT/benches/lib/rx_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid) v(xrx.above) v(xrx.below)
* 220 bits after the step at 1.0 us (ook::agcstep_bits)
tran 20p 6.5u 0 70p
wrdata agcstep.txt v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid) v(xrx.above) v(xrx.below)
.endc
.end
