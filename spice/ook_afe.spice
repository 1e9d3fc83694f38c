* ook_afe: termination, both agc stages, ook_core, the three slicers and the bias

.subckt ook_afe vdd vss rfin iref lo1 lo2 clr fast data above below

* 50 ohm termination of the single-ended input, and its twin on the unused side
xrterm rfin vss sky130_fd_pr__res_generic_po w=4 l=4.1 m=1
xrtwin rfin_n vss sky130_fd_pr__res_generic_po w=4 l=4.1 m=1

* agc
xs1 vdd vss rfin rfin_n o1p o1n lo1 ib_agc1 agc_stage1
xs2 vdd vss o1p o1n o2p o2n lo2 ib_agc2 agc_stage2

* detector core
xcore vdd vss o2p o2n clr fast data det held mid zb tap_lo tap_hi
+ ib_rect ib_det ib_rep ib_hold ib_buf ook_core

* data and window slicers
xsd vdd vss det mid data_mid ib_sd slicer
xsh vdd vss held tap_hi above ib_sh slicer
xsl vdd vss tap_lo held below ib_sl slicer

* threshold floor at 0.18 of the lower tap above zb (6.4 mV at tt). data is asserted only while det lies above
* both mid and the floor, which keeps data low with no carrier while det's offset against zb stays under the
* floor. With mismatch, data can stay high in silence once mid has settled on zb.
xrfloor1 tap_lo floor vss sky130_fd_pr__res_high_po_0p35 l=285 mult=1 m=1
xrfloor2 floor zb vss sky130_fd_pr__res_high_po_0p35 l=62.6 mult=1 m=1
xsf vdd vss det floor data_floor ib_sf slicer
xand data_mid data_floor vss vss vdd vdd data sky130_fd_sc_hd__and2_1

* the floor slicer is biased through its own resistor, because the bias cell has no spare slicer output. It
* takes about 5 uA at tt, half of the data slicer's bias, which only slows the floor slicer.
xrbias_sf vdd ib_sf vss sky130_fd_pr__res_high_po_0p35 l=230 mult=1 m=1

xbias vdd vss iref tap_hi ib_agc1 ib_agc2 ib_rect ib_det ib_rep ib_hold ib_buf ib_sd ib_sh ib_sl bias

* wire-load estimates (plain capacitors) for the routing between the cells of this level
cw_rfin rfin vss 20f
cw_rfin_n rfin_n vss 10f
cw_o1p o1p vss 10f
cw_o1n o1n vss 10f
cw_o2p o2p vss 10f
cw_o2n o2n vss 10f
cw_det det vss 5f
cw_held held vss 5f
cw_mid mid vss 5f
cw_zb zb vss 10f
cw_tap_hi tap_hi vss 5f
cw_tap_lo tap_lo vss 5f
cw_data data vss 10f
cw_data_mid data_mid vss 5f
cw_data_floor data_floor vss 5f
cw_floor floor vss 5f
cw_above above vss 10f
cw_below below vss 10f
cw_lo1 lo1 vss 20f
cw_lo2 lo2 vss 20f
cw_clr clr vss 10f
cw_fast fast vss 10f
cw_iref iref vss 20f
cw_iw tap_hi vss 20f
cw_ib_agc1 ib_agc1 vss 20f
cw_ib_agc2 ib_agc2 vss 20f
cw_ib_rect ib_rect vss 20f
cw_ib_det ib_det vss 20f
cw_ib_rep ib_rep vss 20f
cw_ib_hold ib_hold vss 20f
cw_ib_buf ib_buf vss 20f
cw_ib_sd ib_sd vss 20f
cw_ib_sh ib_sh vss 20f
cw_ib_sl ib_sl vss 20f

.ends ook_afe
