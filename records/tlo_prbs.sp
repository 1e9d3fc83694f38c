tlo_prbs: prbs at 0.5 dB above the lower release of the 20 dB setting, one mismatch sample a run
.include $ROOT/spice/ook_afe.spice
.include $ROOT/build/stim/unit_prbs.spice
.include $ROOT/benches/lib/afe_fixture.spice
.include $ROOT/benches/lib/ramp.spice
.param lo1_on=1 lo2_on=0 fast_start=10u fast_stop=10.1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp from -50 dBm in fast mode, as the ripple bench does; a ramp that never releases gives no value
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
  let prbs_dbm = release_dbm + 0.5
  alterparam ramp_on = 0
  alterparam level_dbm = $&prbs_dbm
  alterparam fast_start = 10u
  alterparam fast_stop = 10.1u
  reset
  save v(data) v(xafe.det) v(xafe.zb)
  tran 20p 1.75u 0 70p
  wrdata tlo_prbs.txt v(data) v(xafe.det) v(xafe.zb)
else
  echo "tlo_prbs: below never released on the ramp"
end
.endc
.end
