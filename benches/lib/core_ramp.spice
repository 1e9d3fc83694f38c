* differential carrier peak at the rect pins, in dB of 1 v: a ramp from 200 ns while ramp_on is 1, otherwise the
* unit pattern envu scaled to level_db
.param ramp_on=1 ramp_start_db=-30 ramp_db_per_us=8 level_db=-100
benv env 0 v = {ramp_on} * u(time - 200n) * pow(10, ({ramp_start_db} + {ramp_db_per_us} * 1e6 * max(time - 200n, 0)) / 20)
+ + (1 - {ramp_on}) * v(envu) * pow(10, {level_db} / 20)
ehalf half 0 vdd 0 0.5
