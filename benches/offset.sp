offset: residual offset at the data slicer referred to det, and the window trips, one mismatch sample a run
.include $ROOT/spice/ook_core.spice
.include $ROOT/spice/ook_afe.spice
.include $ROOT/benches/lib/afe_fixture.spice
.param lo1_on=0 lo2_on=0 fast_start=1.5u fast_stop=2.5u

* -48 dBm from 200 ns, a linear fall to nothing over 1.0 to 1.4 us for the data trip, then a ramp in dB
* from -64 to -33 dBm over 1.5 to 2.5 us through the below release and the above trip, in fast mode so that held
* follows the ramp
benv env 0 v = 2.51785e-3 * (u(time - 200n) - u(time - 1.0u) + u(time - 1.0u) * max(1 - (time - 1.0u) / 400n, 0))
+ + u(time - 1.5u) * 0.632456 * pow(10, (-64 + 31e6 * (time - 1.5u)) / 20)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(above) v(below) v(xafe.det) v(xafe.zb) v(xafe.mid) v(xafe.held)
tran 20p 2.5u 0 50p
wrdata offset.txt v(data) v(above) v(below) v(xafe.det) v(xafe.zb) v(xafe.mid) v(xafe.held)
.endc
.end
