* carrier envelope for a trip search: a ramp in dB from 200 ns while ramp_on is 1, otherwise the unit
* pattern envu scaled to level_dbm; 0.632456 V is the open-circuit peak of a 0 dBm, 50 ohm source
.param ramp_on=1 ramp_start_dbm=-40 ramp_db_per_us=3 level_dbm=-100
benv env 0 v = {ramp_on} * u(time - 200n) * 0.632456 * pow(10, ({ramp_start_dbm} + {ramp_db_per_us} * 1e6 * max(time - 200n, 0)) / 20)
+ + (1 - {ramp_on}) * v(envu) * 0.632456 * pow(10, {level_dbm} / 20)
ehalf half 0 vdd 0 0.5
