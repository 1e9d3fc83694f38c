rectifier with the main detector on rect: admittance of rect and small-signal gain at the carrier
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias pins with a finite output resistance
iibr vdd ibr 10u
ribr vdd ibr 10meg
iibm vdd ibm 10u
ribm vdd ibm 10meg

* stage-2 output estimate: 400 ohm a side at a 1.2 v common mode
vsp srcp 0 dc 1.2 ac 0.5
vsn srcn 0 dc 1.2 ac 0.5 180
rsp srcp inp 400
rsn srcn inn 400

xrect vdd vss inp inn rect rect_idle ibr rect_idle rect
xmain vdd vss rect det vss ibm pkdet
cdet det 0 20f

* test current out of rect
itest rect 0 dc 0 ac 0

.control
set num_threads=1
ac lin 1 480e6 480e6
let gain = mag(v(rect) / (v(inp) - v(inn)))
echo "gain $&gain"

alter vsp ac = 0
alter vsn ac = 0
alter itest ac = 1
ac lin 1 480e6 480e6
let admittance = -1 / v(rect)
let conductance = real(admittance)
let capacitance = imag(admittance) / (2 * pi * 480e6)
echo "admittance $&conductance $&capacitance"
.endc
.end
