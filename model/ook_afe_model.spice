* ook_afe as a model for the long records: the detector's verilog-a model between behavioural agc stages, hold,
* zero-level buffer and slicers, with the core's own kit passives. The records decks include it in place of
* spice/ook_afe.spice, so ook_rx and its controller run unchanged around it. The stage gains and the detector's
* card come from build/records/model_params.spice, which tools/model_records.tcl writes from the model bench at
* the corner; the values below are the plan's and the hold's design targets, not extracted.

* stage swing, 1.5 times the upper tap's amplitude
.param swing1=0.72 swing2=0.72 vcm_rect=1.2

* hold: 255 times the slow charger and its bleed in fast mode; slow loop near 300 khz with its integral zero an
* octave below; attack path 30 mv above held
.param fast_ratio=255 hold_gp=4u hold_gi=2u hold_gk=2u attack_g=0.2m attack_v=30m

.subckt ook_afe vdd vss rfin iref lo1 lo2 clr fast data above below

* termination
xrterm rfin vss sky130_fd_pr__res_generic_po w=4 l=4.1 m=1

* control levels as 0 to 1
bsw1 sw1 vss v = 0.5 * (1 + tanh((v(lo1) - 0.5 * v(vdd)) / 0.05))
bsw2 sw2 vss v = 0.5 * (1 + tanh((v(lo2) - 0.5 * v(vdd)) / 0.05))
bswc swc vss v = 0.5 * (1 + tanh((v(clr) - 0.5 * v(vdd)) / 0.05))
bswf swf vss v = 0.5 * (1 + tanh((v(fast) - 0.5 * v(vdd)) / 0.05))
bswd swd vss v = 0.5 * (1 + tanh((v(data) - 0.5 * v(vdd)) / 0.05))

* agc stages, each a gain that its control lowers by the measured step, limited at the stage's swing
bs1 o1 vss v = {swing1} * tanh(({gain1_hi} + ({gain1_lo} - {gain1_hi}) * v(sw1)) * v(rfin) / {swing1})
bs2 o2 vss v = {swing2} * tanh(({gain2_hi} + ({gain2_lo} - {gain2_hi}) * v(sw2)) * v(o1) / {swing2})

* rect pins at the stage-2 common mode
bip inp vss v = {vcm_rect} + 0.5 * v(o2)
bin inn vss v = {vcm_rect} - 0.5 * v(o2)

* rectifier, main detector and replica
ndet inp inn det rep vss vss pkdet_fit

* zero-level buffer and the zb decoupling of the core
ebuf zb_out vss rep vss 1
rbuf zb_out zb 200
xczb zb_dec vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56 m=1
xrzb zb zb_dec vss sky130_fd_pr__res_high_po_0p35 l=1.5 mult=1 m=1

* hold capacitor, cleared to zb. The charger is a proportional and integral drive that only sources current and
* integrates only while data is high, as the hold's gated first stage does. Fast mode scales the charger and
* adds a bleed to zb by the same ratio, so both drop together when it ends and the charger still carries the
* divider's leak.
xchold held vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=1
bclr held zb i = v(swc) * (v(held) - v(zb)) / 1k
bscale scale vss v = 1 + ({fast_ratio} - 1) * v(swf)
bgate gate vss v = (1 - v(swc)) * v(swd)
bint vss charge i = {hold_gi} * v(scale) * v(gate) * (v(det) - v(held)) - v(swc) * v(charge) / 1k
cint charge vss 1p
rint charge vss 10g
bcharger vss held i = v(scale) * max(0, {hold_gk} * v(charge) + {hold_gp} * v(gate) * (v(det) - v(held)))
bbleed held zb i = ({fast_ratio} - 1) * v(swf) * i(vdivider)

* attack path, in every mode but clear
battack vss held i = (1 - v(swc)) * {attack_g} * max(0, v(det) - v(held) - {attack_v})

* divider, mid capacitor and the clear of mid, as in the core
vdivider held divider_top 0
xrdiv1 divider_top mid vss sky130_fd_pr__res_high_po_0p35 l=622 mult=1 m=1
xrdiv2 mid zb vss sky130_fd_pr__res_high_po_0p35 l=622 mult=1 m=1
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
bclrm mid zb i = v(swc) * (v(mid) - v(zb)) / 10k

* window ladder fed by a copy of iref
viref iref iref_sink 0
riref iref_sink vss 50k
fiw vdd tap_hi viref 1
xrlad1 tap_hi tap_lo vss sky130_fd_pr__res_high_po_0p35 l=20.4 mult=1 m=1
xrlad2 tap_lo zb vss sky130_fd_pr__res_high_po_0p35 l=2.6 mult=1 m=1

* slicers with about 1 ns of delay into their loads
bsd sd vss v = v(vdd) * 0.5 * (1 + tanh((v(det) - v(mid)) / 2m))
rsd sd data 2k
csd data vss 0.5p
bsh sh vss v = v(vdd) * 0.5 * (1 + tanh((v(held) - v(tap_hi)) / 2m))
rsh sh above 2k
csh above vss 0.5p
bsl sl vss v = v(vdd) * 0.5 * (1 + tanh((v(tap_lo) - v(held)) / 2m))
rsl sl below 2k
csl below vss 0.5p

.ends ook_afe
