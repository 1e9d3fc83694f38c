noise: input-referred noise of the chain at the 40 dB setting by .noise, and the -54 dBm detector step, an estimate
.include $ROOT/spice/ook_afe.spice

vdd vdd_source 0 {vdd}
vsense vdd_source vdd 0

* carrier through 50 ohm and an external coupling capacitor; the same source is the .noise input
* -54 dBm available is 0.631 mV peak at the matched pin, so 1.262 mV peak of source voltage
vsig carrier 0 dc 0 ac 1 sin(0 1.2619e-3 480e6 60n)
rsource carrier pin 50
ccouple pin rfin 100p

iref vdd iref 10u
rref vdd iref 10meg

* controls held as the controller leaves them at the 40 dB setting in slow mode
xblo1 0 0 0 vdd vdd lo1 sky130_fd_sc_hd__buf_2
xblo2 0 0 0 vdd vdd lo2 sky130_fd_sc_hd__buf_2
xbclr 0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xbfast 0 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2

xafe vdd 0 rfin iref lo1 lo2 clr fast data above below ook_afe

xload data 0 0 vdd vdd data_load sky130_fd_sc_hd__inv_1
cload data 0 20f

* poly resistor checks: each carries 1 uA so that its resistance can be read at the operating point
ihigh 0 rhigh dc 1u ac 1
xrhigh rhigh 0 0 sky130_fd_pr__res_high_po_0p35 l=10 mult=1 m=1
igeneric 0 rgeneric dc 1u ac 1
xrgeneric rgeneric 0 sky130_fd_pr__res_generic_po w=4 l=4.1 m=1

.control
set num_threads=1
op
let r_high = v(rhigh) / 1u
let r_generic = v(rgeneric) / 1u
echo "r_high_ohm = $&r_high"
echo "r_generic_ohm = $&r_generic"

* each noise run adds two plots (spectra, then totals), so the four runs below write noise1 to noise8

* resistor noise densities at 1 MHz
noise v(rhigh) ihigh lin 3 0.9e6 1.1e6
noise v(rgeneric) igeneric lin 3 0.9e6 1.1e6
let density = noise1.onoise_spectrum[1]
echo "vn_high = $&density"
let density = noise3.onoise_spectrum[1]
echo "vn_generic = $&density"

* carrier band at the rectifier pins, referred to the source voltage
noise v(xafe.o2p, xafe.o2n) vsig lin 81 460e6 500e6
let total = noise6.inoise_total
echo "vn_rf = $&total"
let total = noise6.onoise_total
echo "vn_rf_out = $&total"

* data band at the data slicer inputs
noise v(xafe.det, xafe.mid) vsig dec 20 100e3 20e6
let total = noise8.onoise_total
echo "vn_baseband = $&total"

* -54 dBm step at det over zb, from the operating point
tran 20p 200n 0 50p
meas tran zero_det avg v(xafe.det) from=20n to=55n
meas tran zero_zb avg v(xafe.zb) from=20n to=55n
meas tran one_det avg v(xafe.det) from=160n to=200n
meas tran one_zb avg v(xafe.zb) from=160n to=200n
let step = (one_det - one_zb) - (zero_det - zero_zb)
echo "step_54 = $&step"
.endc
.end
