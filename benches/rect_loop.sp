rect_loop: phase margin of the rectifier's idle-bias loop, broken between rect_idle and the sense pin

* The loop closes from rect_idle through the sense follower copy, the loop amplifier and the gate line of the
* output devices back to rect_idle. The sense pin is a gate, so a series source between the pins reads the
* loop gain as T = -v(rect_idle)/v(sense) at the idle operating point, with both detectors and the zero bus
* as the load.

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

* stage-2 output estimate at rest: 400 ohm a side at a 1.2 v common mode
vsrc src 0 1.2
rsp src inp 400
rsn src inn 400

* loop break
vbreak rect_idle sense dc 0 ac 1

xrect vdd vss inp inn rect rect_idle ibr sense rect
xmain vdd vss rect det vss ibm pkdet
xrep vdd vss rect_idle rep vss ibp pkdet
xbuf vdd vss rep zb ibb ota_buf
cdet det 0 20f
crep rep 0 20f

.control
set num_threads=1
save v(rect_idle) v(sense) v(zb)
op
echo "rect_idle_v = $&v(rect_idle)"
echo "zb_v = $&v(zb)"

ac dec 40 100 10g
let loop = -v(rect_idle) / v(sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* a loop that never crosses unity leaves fc at -1, which fails below
let fc = -1
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac fc when loop_db=0 fall=1
if fc > 0
  meas ac phase_at_fc find loop_deg at=$&fc
  let turns = floor(loop_deg[0] / 360 + 0.5)
  let pm = 180 + phase_at_fc - 360 * turns
  let fc_mhz = fc / 1e6
  echo "unity_mhz = $&fc_mhz"
  echo "pm_deg = $&pm"
  let shifted = loop_deg + 180 - 360 * turns
  let f180 = -1
  meas ac f180 when shifted=0 fall=1
  if f180 > 0
    meas ac gain_at_f180 find loop_db at=$&f180
    let gm = -gain_at_f180
    echo "gain_margin_db = $&gm"
  end
else
  echo "rect_loop: loop gain never falls through unity"
end
.endc
.end
