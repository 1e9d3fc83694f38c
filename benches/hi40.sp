hi40: the strongest input of the 40 dB setting, found by a slow ramp, then prbs 0.5 dB below it
.include $ROOT/spice/ook_afe.spice
.include $ROOT/build/stim/unit_prbs.spice
.include $ROOT/benches/lib/afe_fixture.spice
.include $ROOT/benches/lib/ramp.spice
.param lo1_on=0 lo2_on=0 fast_start=10u fast_stop=10.1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp from -46 to -26 dBm, below the upper threshold at every corner at first; a ramp that never trips gives
* no value
let ramp_start = -46
let ramp_rate = 6
alterparam ramp_start_dbm = $&ramp_start
alterparam ramp_db_per_us = $&ramp_rate
reset
save v(above) v(half)
* the ramp ends where above trips (the condition is met at the first step past the crossing)
stop when time > 500n when v(above) > v(half)
tran 50p 3.5u 0 70p
delete all
let t_above = -1
meas tran t_above when v(above)=v(half) rise=1 from=500n
if t_above > 0
  let trip_dbm = ramp_start + ramp_rate * (t_above - 200e-9) * 1e6
  echo "trip_dbm = $&trip_dbm"
  let prbs_dbm = trip_dbm - 0.5
  alterparam ramp_on = 0
  alterparam level_dbm = $&prbs_dbm
  reset
  save v(data) v(xafe.det) v(xafe.zb)
  tran 20p 1.75u 0 70p
  wrdata hi40.txt v(data) v(xafe.det) v(xafe.zb)
else
  echo "hi40: above never tripped on the ramp"
end
.endc
.end
