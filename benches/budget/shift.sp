@TITLE@
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias pins with a finite output resistance
iibr vdd ibr 10u
ribr vdd ibr 10meg
iibm vdd ibm 10u
ribm vdd ibm 10meg
iibp vdd ibp 10u
ribp vdd ibp 10meg

* stage-2 output estimate: 400 ohm a side at a 1.2 v common mode
benv env 0 v = pwl(time, @ENVELOPE@)
bsp srcp 0 v = 1.2 + 0.5 * v(env) * sin(2 * pi * 480e6 * time)
bsn srcn 0 v = 1.2 - 0.5 * v(env) * sin(2 * pi * 480e6 * time)
rsp srcp inp 400
rsn srcn inn 400

xrect vdd vss inp inn rect rect_idle ibr rect_idle rect_shifted
xmain vdd vss rect det vss ibm pkdet_main
xrep vdd vss rect_idle rep vss ibp pkdet_rep

* hold ota and data slicer inputs on det, buffer input on rep
cdet det 0 20f
crep rep 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det) v(rep)
@RUNS@
.endc
.end
