model_levels: the model chain from reset through 100 us of prbs at ten levels, logic acting
.include $ROOT/build/records/model_params.spice
.include $ROOT/model/ook_afe_model.spice
.include $ROOT/spice/ook_rx.spice
.include $ROOT/build/stim/model_levels.spice
.include $ROOT/benches/lib/rx_fixture.spice

.control
pre_osdi $ROOT/build/model/pkdet.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(data) v(gain1) v(gain0)
tran 1n 100.3u 0 50p
wrdata model_levels.txt v(data) v(gain1) v(gain0)
.endc
.end
