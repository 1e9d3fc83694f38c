* ook_afe at a fixed gain setting, with the controls driven through kit buffers as the controller drives them
* after reset: clr for 3 clocks to 225 ns, fast for 10 clocks to 475 ns, then slow mode
* the deck sets lo1_on and lo2_on, may hold fast from fast_start to fast_stop, and defines the envelope node env

vdd vdd_source 0 {vdd}
vsense vdd_source vdd 0

* carrier through 50 ohm and an external coupling capacitor; the decks step at most 70 ps, 30 steps a period
* (the -48 dBm step moved under 1 % from 25 to 70 ps), prbs48 50 ps for its zero-bus ripple (doc/records.rst)
bcarrier carrier 0 v = v(env) * sin(2 * pi * 480e6 * time)
rsource carrier pin 50
ccouple pin rfin 100p

* reference current with a finite output resistance
iref vdd iref 10u
rref vdd iref 10meg

* gain setting and hold sequence
vlo1 lo1_in 0 {lo1_on * vdd}
vlo2 lo2_in 0 {lo2_on * vdd}
vclr clr_in 0 pwl(0 {vdd} 225n {vdd} 225.2n 0)
vfast fast_in 0 pwl(0 0 225n 0 225.2n {vdd} 475n {vdd} 475.2n 0 {fast_start} 0 {fast_start + 0.2n} {vdd}
+ {fast_stop} {vdd} {fast_stop + 0.2n} 0)
xblo1 lo1_in 0 0 vdd vdd lo1 sky130_fd_sc_hd__buf_2
xblo2 lo2_in 0 0 vdd vdd lo2 sky130_fd_sc_hd__buf_2
xbclr clr_in 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xbfast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2

xafe vdd 0 rfin iref lo1 lo2 clr fast data above below ook_afe

* output load
xload data 0 0 vdd vdd data_load sky130_fd_sc_hd__inv_1
cload data 0 20f
