offset: residual offset at the data slicer referred to det, one mismatch sample a run
.include $ROOT/spice/ook_afe.spice
.include $ROOT/benches/lib/afe_fixture.spice
.param lo1_on=0 lo2_on=0 fast_start=10u fast_stop=10.1u

* -48 dBm from 200 ns to 3.2 us, because det itself drifts until about 2 us in some samples, then a linear fall
* to nothing over 3.2 to 3.6 us for the data trip, and 1 us with no carrier from 3.7 us. The window trips over
* mismatch are a record (make record-window-mc).
benv env 0 v = 2.51785e-3 * (u(time - 200n) - u(time - 3.2u) + u(time - 3.2u) * max(1 - (time - 3.2u) / 400n, 0))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(xafe.det) v(xafe.zb) v(xafe.mid) v(xafe.held)
tran 20p 4.75u 0 70p
wrdata offset.txt v(data) v(xafe.det) v(xafe.zb) v(xafe.mid) v(xafe.held)
.endc
.end
