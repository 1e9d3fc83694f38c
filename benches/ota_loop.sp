ota_loop phase margin of ota_hold (slow and fast modes, -48 dBm and t_lo levels) and ota_buf

* Each cell closes its own unity loop inside (held is both the charger drain and the inverting input, and
* zb is tied to the buffer's inverting input), so the loop is read from the closed-loop response of the
* unity follower, T = H/(1 - H), at the operating point of a steady det with gate high.

vdd vdd 0 {vdd}

* ota_hold at the -48 dBm level (step 100 mV)
iiba vdd iba 10u
riba vdd iba 10meg
vzba zba 0 0.1
vdeta deta 0 dc 0.2 ac 1
vclra clra 0 0
vfasta fasta 0 0
vgatea gatea 0 {vdd}
xha vdd 0 deta helda clra fasta gatea iba bleeda ota_hold
xcha helda 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xmclra helda clra zba 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1a helda mida 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1
xr2a mida zba 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1
xcma mida 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xrba helda hba 0 sky130_fd_pr__res_high_po_0p35 L=4.3 mult=1 m=1
xmba hba bleeda zba 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota_hold at the t_lo level (step 28 mV)
iibb vdd ibb 10u
ribb vdd ibb 10meg
vzbb zbb 0 0.1
vdetb detb 0 dc 0.128 ac 1
vclrb clrb 0 0
vfastb fastb 0 0
vgateb gateb 0 {vdd}
xhb vdd 0 detb heldb clrb fastb gateb ibb bleedb ota_hold
xchb heldb 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xmclrb heldb clrb zbb 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1b heldb midb 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1
xr2b midb zbb 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1
xcmb midb 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xrbb heldb hbb 0 sky130_fd_pr__res_high_po_0p35 L=4.3 mult=1 m=1
xmbb hbb bleedb zbb 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota_hold in fast mode at the -48 dBm level, bleed to zb switched in
iibd vdd ibd 10u
ribd vdd ibd 10meg
vzbd zbd 0 0.1
vdetd detd 0 dc 0.2 ac 1
vclrd clrd 0 0
vfastd fastd 0 {vdd}
vgated gated 0 {vdd}
xhd vdd 0 detd heldd clrd fastd gated ibd bleedd ota_hold
xchd heldd 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xmclrd heldd clrd zbd 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1d heldd midd 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1
xr2d midd zbd 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1
xcmd midd 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xrbd heldd hbd 0 sky130_fd_pr__res_high_po_0p35 L=4.3 mult=1 m=1
xmbd hbd bleedd zbd 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota_hold in fast mode at the t_lo level
iibe vdd ibe 10u
ribe vdd ibe 10meg
vzbe zbe 0 0.1
vdete dete 0 dc 0.128 ac 1
vclre clre 0 0
vfaste faste 0 {vdd}
vgatee gatee 0 {vdd}
xhe vdd 0 dete helde clre faste gatee ibe bleede ota_hold
xche helde 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xmclre helde clre zbe 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1e helde mide 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1
xr2e mide zbe 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1
xcme mide 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xrbe helde hbe 0 sky130_fd_pr__res_high_po_0p35 L=4.3 mult=1 m=1
xmbe hbe bleede zbe 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota_buf on zb with its decoupling, the ladder current and the hold divider
iibc vdd ibc 10u
ribc vdd ibc 10meg
vrep reps 0 dc 0.1 ac 1
rrep reps rep 2k
xcrep rep 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xbuf vdd 0 rep zb ibc ota_buf
xczbc zbc 0 sky130_fd_pr__cap_mim_m3_1 W=56 L=56 MF=1 m=1
xrzbc zb zbc 0 sky130_fd_pr__res_high_po_0p35 L=1.5 mult=1 m=1
iwc vdd zb 10u
vheldc heldc 0 0.5
xr1c heldc midc 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1
xr2c midc zb 0 sky130_fd_pr__res_high_po_0p35 L=622 mult=1 m=1

.control
set num_threads=1
op
let offset_a_mv = 1000*(v(helda) - v(deta))
let offset_b_mv = 1000*(v(heldb) - v(detb))
let offset_c_mv = 1000*(v(zb) - v(rep))
echo "hold_offset_m48_mv = $&offset_a_mv"
echo "hold_offset_tlo_mv = $&offset_b_mv"
let offset_d_mv = 1000*(v(heldd) - v(detd))
let offset_e_mv = 1000*(v(helde) - v(dete))
echo "hold_fast_offset_m48_mv = $&offset_d_mv"
echo "hold_fast_offset_tlo_mv = $&offset_e_mv"
echo "buf_offset_mv = $&offset_c_mv"

ac dec 40 10 1g
let ha = v(helda)/v(deta)
let ta = db(ha/(1 - ha))
let pa = 180/pi*cph(ha/(1 - ha))
let hb = v(heldb)/v(detb)
let tb = db(hb/(1 - hb))
let pb = 180/pi*cph(hb/(1 - hb))
let hd = v(heldd)/v(detd)
let td = db(hd/(1 - hd))
let pd = 180/pi*cph(hd/(1 - hd))
let he = v(helde)/v(dete)
let te = db(he/(1 - he))
let pe = 180/pi*cph(he/(1 - he))
let hc = v(zb)/v(rep)
let tc = db(hc/(1 - hc))
let pc = 180/pi*cph(hc/(1 - hc))

* a failed measure keeps its old value, so each one starts from a value that cannot pass
let pm = -999
meas ac fua when ta=0
meas ac pha find pa when ta=0
let pm = 180 + pha
echo "pm_deg = $&pm"
let pm = -999
meas ac fub when tb=0
meas ac phb find pb when tb=0
let pm = 180 + phb
echo "pm_deg = $&pm"
let pm = -999
meas ac fud when td=0
meas ac phd find pd when td=0
let pm = 180 + phd
echo "pm_deg = $&pm"
let pm = -999
meas ac fue when te=0
meas ac phe find pe when te=0
let pm = 180 + phe
echo "pm_deg = $&pm"
let pm = -999
meas ac fuc when tc=0
meas ac phc find pc when tc=0
let pm = 180 + phc
echo "pm_deg = $&pm"
.endc
.end
