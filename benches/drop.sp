drop: ook_rx from reset at one level, then a drop or a rise to another 64 bits after the carrier start
.include $ROOT/spice/ook_afe.spice
.include $ROOT/spice/ook_rx.spice
.include $ROOT/build/stim/drop.spice
.include $ROOT/benches/lib/rx_fixture.spice

* unit pattern scaled to level_dbm, then to drop_dbm from the bit boundary at 1.8 us
.param level_dbm=-9 drop_dbm=-19.5
benv env 0 v = v(envp) * 0.632456 * pow(10, (time < 1.8u ? {level_dbm} : {drop_dbm}) / 20)

* bits simulated after the drop; a step up between settings needs more than a drop within one
.param after_bits=80
.csparam run_bits={after_bits}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid)
+ v(xrx.clr) v(xrx.fast) v(xrx.above) v(xrx.below)
let stop_s = 1.8u + (run_bits + 1) * 25n
tran 20p $&stop_s 0 70p
wrdata drop.txt v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid)
+ v(xrx.clr) v(xrx.fast) v(xrx.above) v(xrx.below)
.endc
.end
