long_prbs: ook_rx from reset through 400 bits of prbs before the checked segment, logic acting
.include $ROOT/spice/ook_afe.spice
.include $ROOT/spice/ook_rx.spice
.include $ROOT/build/stim/long_prbs.spice
.include $ROOT/benches/lib/rx_fixture.spice

* unit pattern scaled to the level; 0.632456 V is the open-circuit peak of a 0 dBm, 50 ohm source
.param level_dbm=-48
benv env 0 v = v(envp) * 0.632456 * pow(10, {level_dbm} / 20)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid)
tran 20p 11.26u 0 70p
wrdata long_prbs.txt v(data) v(gain1) v(gain0) v(xrx.xafe.det) v(xrx.xafe.zb) v(xrx.xafe.held) v(xrx.xafe.mid)
.endc
.end
