ripple: the weakest input that the 20 dB setting passes, found by a slow ramp, then a steady carrier 0.5 dB above it
.include $ROOT/spice/ook_afe.spice
.include $ROOT/benches/lib/afe_fixture.spice
.include $ROOT/benches/lib/ramp.spice
.param lo1_on=1 lo2_on=0 fast_start=10u fast_stop=10.1u

* the first pass holds fast mode through the ramp, because the slow loop cannot follow a ramp near the lower tap
venvu envu 0 pwl(0 0 200n 0 201n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp from -50 dBm, below the lower threshold at every corner; a ramp that never releases gives no value
let ramp_start = -50
let ramp_rate = 10.4
alterparam ramp_start_dbm = $&ramp_start
alterparam ramp_db_per_us = $&ramp_rate
alterparam fast_start = 475n
alterparam fast_stop = 2.7u
reset
save v(below) v(half)
tran 50p 2.7u 0 70p
let t_release = -1
meas tran t_release when v(below)=v(half) fall=1 from=500n
if t_release > 0
  let release_dbm = ramp_start + ramp_rate * (t_release - 200e-9) * 1e6
  echo "release_dbm = $&release_dbm"
  let steady_dbm = release_dbm + 0.5
  alterparam ramp_on = 0
  alterparam level_dbm = $&steady_dbm
  alterparam fast_start = 10u
  alterparam fast_stop = 10.1u
  reset
  save v(xafe.det) v(xafe.zb)
  tran 20p 1.3u 0 20p
  wrdata ripple.txt v(xafe.det) v(xafe.zb)
else
  echo "ripple: below never released on the ramp"
end
.endc
.end
