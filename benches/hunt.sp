hunt: upper trip of each setting and lower release of the next setting, in one run, for the 40/20 and 20/0 dB pairs
.include $ROOT/spice/ook_afe.spice
.include $ROOT/benches/lib/afe_fixture.spice
.include $ROOT/benches/lib/ramp.spice
.param lo1_on=0 lo2_on=0 fast_start=475.4n fast_stop=10u
venvu envu 0 0

* Each flag over the supply, held at its idle value through the clear and preset, and a 100 ns low-pass copy
* of it. A switch counts once the copy crosses half, so a pulse shorter than about 70 ns (the hold's fast-mode
* bursts at ss_cold) is no trip, and the level is taken at the flag's last switch before that crossing.
bup up_flag 0 v = time > 500n ? v(above) / v(vdd) : 0
rup up_flag up_slow 100k
cup up_slow 0 1p
bdown down_flag 0 v = time > 500n ? v(below) / v(vdd) : 1
rdown down_flag down_slow 100k
cdown down_slow 0 1p

.control
set num_threads=1

* Every search holds fast mode through a 10 dB/us ramp so that held follows it, and stops once its flag has
* switched for good. A switch counts only where held lies within half of det's step (and 2 mV) of det, because
* a fast mode that does not follow det (bursts at ss_cold) switches the flags at no level of the input. Note
* that the levels carry the fast mode's own error (held 10 mV above det at the lower tap at tt). A search
* without such a switch gives no level, and a margin needs both of its levels. Results are kept in variables, because each
* transient opens a new plot.
set ramp_rate = 10
alterparam ramp_db_per_us = $ramp_rate
set found_up40 = 0
set found_lo20 = 0
set found_up20 = 0
set found_lo0 = 0

* upper trip at 40 dB
alterparam lo1_on = 0
alterparam lo2_on = 0
alterparam ramp_start_dbm = -50
reset
save v(above) v(below) v(half) v(up_slow) v(down_slow) v(xafe.det) v(xafe.held) v(xafe.zb)
stop when v(up_slow) > 0.6
tran 50p 2.2u 0 70p
delete all
let t_slow = -1
let t_switch = -1
meas tran t_slow when v(up_slow)=0.5 rise=1 from=500n
if t_slow > 0
  meas tran t_switch when v(above)=v(half) rise=LAST from=500n to=$&t_slow
end
let follows = 0
if t_switch > 0
  meas tran det_at find v(xafe.det) at=$&t_switch
  meas tran held_at find v(xafe.held) at=$&t_switch
  meas tran zb_at find v(xafe.zb) at=$&t_switch
  let follows = abs(held_at - det_at) <= 0.5 * abs(det_at - zb_at) + 2m
end
if follows
  let level = -50 + $ramp_rate * (t_switch - 200e-9) * 1e6
  echo "up40_dbm = $&level"
  set up40 = "$&level"
  set found_up40 = 1
else
  echo "hunt: no lasting trip of above at 40 dB with held on det"
end

* lower release at 20 dB
alterparam lo1_on = 1
alterparam lo2_on = 0
alterparam ramp_start_dbm = -50
reset
save v(above) v(below) v(half) v(up_slow) v(down_slow) v(xafe.det) v(xafe.held) v(xafe.zb)
stop when v(down_slow) < 0.4
tran 50p 2.2u 0 70p
delete all
let t_slow = -1
let t_switch = -1
meas tran t_slow when v(down_slow)=0.5 fall=1 from=500n
if t_slow > 0
  meas tran t_switch when v(below)=v(half) fall=LAST from=500n to=$&t_slow
end
let follows = 0
if t_switch > 0
  meas tran det_at find v(xafe.det) at=$&t_switch
  meas tran held_at find v(xafe.held) at=$&t_switch
  meas tran zb_at find v(xafe.zb) at=$&t_switch
  let follows = abs(held_at - det_at) <= 0.5 * abs(det_at - zb_at) + 2m
end
if follows
  let level = -50 + $ramp_rate * (t_switch - 200e-9) * 1e6
  echo "lo20_dbm = $&level"
  set lo20 = "$&level"
  set found_lo20 = 1
else
  echo "hunt: no lasting release of below at 20 dB with held on det"
end

* upper trip at 20 dB
alterparam lo1_on = 1
alterparam lo2_on = 0
alterparam ramp_start_dbm = -30
reset
save v(above) v(below) v(half) v(up_slow) v(down_slow) v(xafe.det) v(xafe.held) v(xafe.zb)
stop when v(up_slow) > 0.6
tran 50p 2.2u 0 70p
delete all
let t_slow = -1
let t_switch = -1
meas tran t_slow when v(up_slow)=0.5 rise=1 from=500n
if t_slow > 0
  meas tran t_switch when v(above)=v(half) rise=LAST from=500n to=$&t_slow
end
let follows = 0
if t_switch > 0
  meas tran det_at find v(xafe.det) at=$&t_switch
  meas tran held_at find v(xafe.held) at=$&t_switch
  meas tran zb_at find v(xafe.zb) at=$&t_switch
  let follows = abs(held_at - det_at) <= 0.5 * abs(det_at - zb_at) + 2m
end
if follows
  let level = -30 + $ramp_rate * (t_switch - 200e-9) * 1e6
  echo "up20_dbm = $&level"
  set up20 = "$&level"
  set found_up20 = 1
else
  echo "hunt: no lasting trip of above at 20 dB with held on det"
end

* lower release at 0 dB
alterparam lo1_on = 1
alterparam lo2_on = 1
alterparam ramp_start_dbm = -30
reset
save v(above) v(below) v(half) v(up_slow) v(down_slow) v(xafe.det) v(xafe.held) v(xafe.zb)
stop when v(down_slow) < 0.4
tran 50p 2.2u 0 70p
delete all
let t_slow = -1
let t_switch = -1
meas tran t_slow when v(down_slow)=0.5 fall=1 from=500n
if t_slow > 0
  meas tran t_switch when v(below)=v(half) fall=LAST from=500n to=$&t_slow
end
let follows = 0
if t_switch > 0
  meas tran det_at find v(xafe.det) at=$&t_switch
  meas tran held_at find v(xafe.held) at=$&t_switch
  meas tran zb_at find v(xafe.zb) at=$&t_switch
  let follows = abs(held_at - det_at) <= 0.5 * abs(det_at - zb_at) + 2m
end
if follows
  let level = -30 + $ramp_rate * (t_switch - 200e-9) * 1e6
  echo "lo0_dbm = $&level"
  set lo0 = "$&level"
  set found_lo0 = 1
else
  echo "hunt: no lasting release of below at 0 dB with held on det"
end

* margins, each also under the pair's own name for the mismatch rows
if $found_up40 * $found_lo20 > 0
  let margin = $up40 - $lo20
  echo "hunt_margin_db = $&margin"
  echo "margin_40_20_db = $&margin"
end
if $found_up20 * $found_lo0 > 0
  let margin = $up20 - $lo0
  echo "hunt_margin_db = $&margin"
  echo "margin_20_0_db = $&margin"
end
.endc
.end
