@TITLE@
.include @HEADER@
@INCLUDES@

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

@DUT@

* hold ota and data slicer inputs on det
cdet det 0 20f
crep rep 0 20f

.control
@OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVE@
tran 20p @STOP@ 0 20p
linearize @SAVE@
wrdata @TABLE@ @SAVE@
.endc
.end
