window_trips: held above zb where the window slicers switch on a rising ramp, one mismatch sample a run
.include $ROOT/spice/ook_afe.spice
.include $ROOT/benches/lib/afe_fixture.spice
.param lo1_on=0 lo2_on=0 fast_start=0.6u fast_stop=1.9u

* no carrier until 0.6 us (the fixture's clr and fast modes end at 475 ns), then a ramp in dB from -64 to -23.7 dBm
* over 0.6 to 1.9 us through the below release and the above trip, in fast mode so that held follows the ramp
benv env 0 v = u(time - 0.6u) * 0.632456 * pow(10, (-64 + 31e6 * (time - 0.6u)) / 20)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(above) v(below) v(xafe.zb) v(xafe.held)
tran 20p 1.9u 0 70p
wrdata window_trips.txt v(above) v(below) v(xafe.zb) v(xafe.held)
.endc
.end
