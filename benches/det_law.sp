det_law: rectifier and both detectors, det step against the differential carrier peak at the rect pins
* the carrier steps through the amplitudes below, 120 ns each after 200 ns at rest
* each row prints the amplitude, the peak differential input, det, zb, the rect peak and the det ripple

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias pins with a finite output resistance
iibr vdd ibr 10u
ribr vdd ibr 10meg
iibm vdd ibm 10u
ribm vdd ibm 10meg
iibp vdd ibp 10u
ribp vdd ibp 10meg
iibb vdd ibb 10u
ribb vdd ibb 10meg

* stage-2 output estimate: 400 ohm a side at a 1.2 v common mode
benv env 0 v = pwl(time, 0, 0, 200n, 0,
+ 200.5n, 0.01, 320n, 0.01, 320.5n, 0.015, 440n, 0.015, 440.5n, 0.02, 560n, 0.02,
+ 560.5n, 0.03, 680n, 0.03, 680.5n, 0.05, 800n, 0.05, 800.5n, 0.1, 920n, 0.1,
+ 920.5n, 0.15, 1040n, 0.15, 1040.5n, 0.2, 1160n, 0.2, 1160.5n, 0.25, 1280n, 0.25,
+ 1280.5n, 0.3, 1400n, 0.3, 1400.5n, 0.4, 1520n, 0.4, 1520.5n, 0.5, 1640n, 0.5)
bsp srcp 0 v = 1.2 + 0.5 * v(env) * sin(2 * pi * 480e6 * time)
bsn srcn 0 v = 1.2 - 0.5 * v(env) * sin(2 * pi * 480e6 * time)
rsp srcp inp 400
rsn srcn inn 400

xrect vdd vss inp inn rect rect_idle ibr rect_idle rect
xmain vdd vss rect det vss ibm pkdet
xrep vdd vss rect_idle rep vss ibp pkdet

* zero bus
xbuf vdd vss rep zb ibb ota_buf

* hold ota and data slicer inputs on det
cdet det 0 20f
crep rep 0 20f

.control
set num_threads=1
save v(det) v(zb) v(rect) v(inp) v(inn) i(vsup)
tran 5p 1640n 0 20p
let vd = v(inp) - v(inn)
meas tran idle_supply avg i(vsup) from=160n to=199n
echo "idle supply current with the four ib sources" $&idle_supply
let amps = vector(12)
compose amps values 0.01 0.015 0.02 0.03 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5
let i = 0
while i < 12
  let t1 = 320e-9 + i * 120e-9
  let t0 = t1 - 40e-9
  meas tran det_avg avg v(det) from=$&t0 to=$&t1
  meas tran zb_avg avg v(zb) from=$&t0 to=$&t1
  meas tran input_pp pp vd from=$&t0 to=$&t1
  meas tran rect_max max v(rect) from=$&t0 to=$&t1
  meas tran det_pp pp v(det) from=$&t0 to=$&t1
  let amp = amps[i]
  let input_peak = input_pp / 2
  let step = det_avg - zb_avg
  echo "law" $&amp $&input_peak $&step $&zb_avg $&rect_max $&det_pp
  let i = i + 1
end
.endc
.end
