model_acquire: the model chain from reset at one level, the segment 64 bits after the carrier start, logic acting
.include $ROOT/build/records/model_params.spice
.include $ROOT/model/ook_afe_model.spice
.include $ROOT/spice/ook_rx.spice
.include $ROOT/build/stim/acquire.spice
.include $ROOT/benches/lib/rx_fixture.spice

* unit pattern scaled to the level; 0.632456 V is the open-circuit peak of a 0 dBm, 50 ohm source
.param level_dbm=-28
benv env 0 v = v(envp) * 0.632456 * pow(10, {level_dbm} / 20)

.control
pre_osdi $ROOT/build/model/pkdet.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(data) v(gain1) v(gain0)
tran 0.5n 2.86u 0 50p
wrdata model_acquire.txt v(data) v(gain1) v(gain0)
.endc
.end
