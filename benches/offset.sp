offset: residual offset at the data slicer referred to det, and the window trips, one mismatch sample a run
.include $ROOT/spice/ook_afe.spice
.include $ROOT/benches/lib/afe_fixture.spice
.param lo1_on=0 lo2_on=0 fast_start=3.8u fast_stop=4.8u

* -48 dBm from 200 ns to 3.2 us, long enough for held and mid to settle in slow mode (the divider is 2 to 3 us),
* a linear fall to nothing over 3.2 to 3.6 us for the data trip, then a ramp in dB from -64 to -33 dBm over
* 3.8 to 4.8 us through the below release and the above trip, in fast mode so that held follows the ramp
benv env 0 v = 2.51785e-3 * (u(time - 200n) - u(time - 3.2u) + u(time - 3.2u) * max(1 - (time - 3.2u) / 400n, 0))
+ + u(time - 3.8u) * 0.632456 * pow(10, (-64 + 31e6 * (time - 3.8u)) / 20)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(above) v(below) v(xafe.det) v(xafe.zb) v(xafe.mid) v(xafe.held)
tran 20p 4.8u 0 50p
wrdata offset.txt v(data) v(above) v(below) v(xafe.det) v(xafe.zb) v(xafe.mid) v(xafe.held)
.endc
.end
