* ook_afe: termination, both agc stages, ook_core, the three slicers and the bias

.subckt ook_afe vdd vss rfin iref lo1 lo2 clr fast data above below

* 50 ohm termination of the single-ended input, and its twin on the unused side
xrterm rfin vss sky130_fd_pr__res_generic_po w=4 l=4.1 m=1
xrtwin rfin_n vss sky130_fd_pr__res_generic_po w=4 l=4.1 m=1

* agc
xs1 vdd vss rfin rfin_n o1p o1n lo1 ib_agc1 agc_stage1
xs2 vdd vss o1p o1n o2p o2n lo2 ib_agc2 agc_stage2

* detector core
xcore vdd vss o2p o2n clr fast data iw det held mid zb tap_lo tap_hi
+ ib_rect ib_det ib_rep ib_hold ib_buf ook_core

* data and window slicers
xsd vdd vss det mid data ib_sd slicer
xsh vdd vss held tap_hi above ib_sh slicer
xsl vdd vss tap_lo held below ib_sl slicer

xbias vdd vss iref iw ib_agc1 ib_agc2 ib_rect ib_det ib_rep ib_hold ib_buf ib_sd ib_sh ib_sl bias

.ends ook_afe
