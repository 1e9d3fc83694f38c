hold: held against det's one level at the end of fast mode, at a fixed gain setting
.include $ROOT/spice/ook_afe.spice
.include $ROOT/benches/lib/afe_fixture.spice
.include $ROOT/build/stim/unit_prbs.spice
.param lo1_on=0 lo2_on=0 fast_start=10u fast_stop=10.1u

* the 1010 preamble from 200 ns, scaled to the level, where 0.632456 V is the open-circuit peak of a 0 dBm,
* 50 ohm source. Fast mode ends at 475 ns, on the last one before a zero.
.param level_dbm=-48
benv env 0 v = v(envu) * 0.632456 * pow(10, {level_dbm} / 20)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(fast) v(xafe.det) v(xafe.zb) v(xafe.held)
tran 20p 0.6u 0 70p
wrdata hold.txt v(data) v(fast) v(xafe.det) v(xafe.zb) v(xafe.held)
.endc
.end
