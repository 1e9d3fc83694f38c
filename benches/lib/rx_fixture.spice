* ook_rx driven as in the system: supply, carrier, reference, clock, reset and output load
* the deck includes a stimulus that defines the envelope node env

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

* 40 MHz clock, asynchronous to the data, and reset
vclk clk 0 pulse(0 {vdd} 7n 200p 200p 12.3n 25n)
vrst rst_n 0 pwl(0 0 150n 0 150.2n {vdd})

.include $ROOT/benches/lib/rx_harness.spice
