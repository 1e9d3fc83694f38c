power_up: ook_rx from a 20 ns supply ramp with rst_n held low and no carrier, until the zero bus settles
.include $ROOT/spice/ook_afe.spice
.include $ROOT/spice/ook_rx.spice

* supply from 0 to its corner value between 10 and 30 ns, so it reaches 90 % at 28 ns
vdd vdd_source 0 pwl(0 0 10n 0 30n {vdd})
vsense vdd_source vdd 0

* no carrier: rfin sees the source resistance and the coupling capacitor only
rsource pin 0 50
ccouple pin rfin 100p

* reference current ramping with the supply
iref vdd iref pwl(0 0 10n 0 30n 10u)
rref vdd iref 10meg

vclk clk 0 pulse(0 {vdd} 7n 200p 200p 12.3n 25n)
vrst rst_n 0 0

.include $ROOT/benches/lib/rx_harness.spice

.control
set num_threads=1
save v(xrx.xafe.zb) i(vsense)
tran 1n 8u 0 1n

* final values over the last 0.5 us, then the last time each leaves a band around its final value
meas tran zb_final avg v(xrx.xafe.zb) from=7.5u to=8u
meas tran idd_final avg i(vsense) from=7.5u to=8u
let zb_dev = abs(v(xrx.xafe.zb) - zb_final)
let idd_dev = abs(i(vsense) - idd_final) / abs(idd_final)
meas tran t_zb when zb_dev=2m cross=last
meas tran t_idd when idd_dev=0.05 cross=last
let zb_settle_us = (t_zb - 28n) * 1e6
let idd_settle_us = (t_idd - 28n) * 1e6
let zb_final_mv = zb_final * 1e3
let idd_final_ma = abs(idd_final) * 1e3
echo "zb_final_mv = $&zb_final_mv"
echo "idd_final_ma = $&idd_final_ma"
echo "zb_settle_us = $&zb_settle_us"
echo "idd_settle_us = $&idd_settle_us"
.endc
.end
