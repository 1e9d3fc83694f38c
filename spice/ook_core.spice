* ook_core: rectifier, main and replica detectors, hold and zero-level loops, threshold divider, window ladder

.subckt ook_core vdd vss inp inn clr fast gate det held mid zb tap_lo tap_hi
+ ib_rect ib_det ib_rep ib_hold ib_buf

* rectifier and detectors; both discharge resistors return to vss, so the main detector's signal current
* stays off zb and the replica's level shifts with it
xrect vdd vss inp inn rect rect_idle ib_rect rect_idle rect
xdet vdd vss rect det vss ib_det pkdet
xrep vdd vss rect_idle rep vss ib_rep pkdet

* zero bus
xbuf vdd vss rep zb ib_buf ota_buf

* peak hold, preset to zb by clr; in slow mode its only leak is the divider (2.5 us at tt)
xhold vdd vss det held clr fast gate ib_hold bleed_on ota_hold
xchold held vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=1
xmclr held clr zb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0

* fast-mode bleed to zb, 1/255 of the divider, ratioed to the fast charger inside ota_hold; ota_hold switches it
* with that charger, both on until its first stage has left fast mode
xrbleed1 held bleed_mid vss sky130_fd_pr__res_high_po_0p35 l=2.265 mult=1 m=1
xrbleed2 bleed_mid hold_bleed vss sky130_fd_pr__res_high_po_0p35 l=2.035 mult=1 m=1
xmbleed hold_bleed bleed_on zb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145
+ nrs=0.145 sa=0 sb=0 sd=0

* threshold divider; the mid capacitor absorbs the data slicer's kickback
xrdiv1 held mid vss sky130_fd_pr__res_high_po_0p35 l=622 mult=1 m=1
xrdiv2 mid zb vss sky130_fd_pr__res_high_po_0p35 l=622 mult=1 m=1
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1

* while the bleed runs, mid follows the bleed's midpoint (the lower half is shorter by the switch), so the data
* slicer that gates the hold sees half of held within ns instead of after the divider's 0.3 us
xmmidf mid bleed_on bleed_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* clr also presets mid, because its 0.3 us time constant would otherwise keep the previous level on the data
* slicer through the whole fast mode; l=0.5 keeps its leak off mid at ff_hot
xmclrm mid clr zb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0

* window ladder, the bias cell's iw runs into tap_hi and down to zb; taps 35.5 and 248 mV above zb at tt (10 uA)
xrlad1 tap_hi tap_lo vss sky130_fd_pr__res_high_po_0p35 l=20.4 mult=1 m=1
xrlad2 tap_lo zb vss sky130_fd_pr__res_high_po_0p35 l=2.6 mult=1 m=1

* zb decoupling, 6.3 pF behind about 1.4 kohm, which keeps ota_buf's phase margin above 70 deg
xczb zb_dec vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56 m=1
xrzb zb zb_dec vss sky130_fd_pr__res_high_po_0p35 l=1.5 mult=1 m=1

.ends ook_core
