core: ook_core alone with its bias and the three slicers, the detector fall at the core's own upper trip
* the carrier at the rect pins comes from a stage-2 output estimate (400 ohm a side at a 1.2 v common mode); a
* slow ramp in dB finds the amplitude where above trips, then prbs runs 0.5 dB below it; steps of at most 70 ps,
* 30 to a carrier period, as in the chain benches (doc/records.rst)
.include $ROOT/build/xschem/slicer.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/stim/unit_prbs.spice
.include $ROOT/benches/lib/core_ramp.spice

vdd vdd 0 {vdd}
vss vss 0 0

bsp srcp 0 v = 1.2 + 0.5 * v(env) * sin(2 * pi * 480e6 * time)
bsn srcn 0 v = 1.2 - 0.5 * v(env) * sin(2 * pi * 480e6 * time)
rsp srcp inp 400
rsn srcn inn 400

* reference current with a finite output resistance
iref vdd iref 10u
rref vdd iref 10meg

* hold sequence after reset, as the controller drives it: clr for 3 clocks, fast for 10
vclr clr_in 0 pwl(0 {vdd} 225n {vdd} 225.2n 0)
vfast fast_in 0 pwl(0 0 225n 0 225.2n {vdd} 475n {vdd} 475.2n 0)
xbclr clr_in 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xbfast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2

xcore vdd vss inp inn clr fast data det held mid zb tap_lo tap_hi
+ ib_rect ib_det ib_rep ib_hold ib_buf ook_core
xsd vdd vss det mid data ib_sd slicer
xsh vdd vss held tap_hi above ib_sh slicer
xsl vdd vss tap_lo held below ib_sl slicer
xbias vdd vss iref tap_hi ib_agc1 ib_agc2 ib_rect ib_det ib_rep ib_hold ib_buf ib_sd ib_sh ib_sl bias

* output load
xload data 0 0 vdd vdd data_load sky130_fd_sc_hd__inv_1
cload data 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp from -30 dB (32 mV), below the upper trip at every corner, to -3.6 dB; a ramp that never trips gives no
* value
let ramp_start = -30
let ramp_rate = 8
alterparam ramp_start_db = $&ramp_start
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
  let trip_db = ramp_start + ramp_rate * (t_above - 200e-9) * 1e6
  echo "trip_db = $&trip_db"
  let prbs_db = trip_db - 0.5
  alterparam ramp_on = 0
  alterparam level_db = $&prbs_db
  reset
  save v(data) v(det) v(zb)
  tran 20p 1.75u 0 70p
  wrdata core.txt v(data) v(det) v(zb)
else
  echo "core: above never tripped on the ramp"
end
.endc
.end
