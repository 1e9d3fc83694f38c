agc offset loops, loop gain by an L/C break at each feedback resistor

vsup vdd 0 {vdd}
vgnd vss 0 0
.param lo1=0 lo2=0
vlo1 lo1 vss {lo1*vdd}
vlo2 lo2 vss {lo2*vdd}

iref vdd iref 10u
rref vdd iref 10meg
xbias vdd vss iref iw ib1 ib2 ibr ibd ibp b6 b7 b8 b9 b10 bias
rw iw zb 40k
vzb zb vss 0.1

vsrc src vss 0
rsrc src rfin 50
xrterm rfin vss sky130_fd_pr__res_generic_po W=4 L=4.1 m=1
xrtermn in1n vss sky130_fd_pr__res_generic_po W=4 L=4.1 m=1
xstage1 vdd vss rfin in1n o1p o1n lo1 ib1 agc_stage1
xstage2 vdd vss o1p o1n o2p o2n lo2 ib2 agc_stage2

.include $ROOT/benches/lib/stage2_load.spice

* break: the head of each feedback resistor is opened by alter and replaced here behind a large L,
* and the far side is driven in antiphase through a large C
vinjp injp vss dc 0 ac 1
vinjn injn vss dc 0 ac 1 180
l1p o1n a1p 1k
c1p a1p injp 1
rh1p a1p xstage1.xrbp.x0.rb 1g
l1n o1p a1n 1k
c1n a1n injn 1
rh1n a1n xstage1.xrbn.x0.rb 1g
l2p o2n a2p 1k
c2p a2p injp 1
rh2p a2p xstage2.xrap.x0.rb 1g
l2n o2p a2n 1k
c2n a2n injn 1
rh2n a2n xstage2.xran.x0.rb 1g

.control
set num_threads=1
let rhead1 = @r.xstage1.xrbp.x0.rhead[resistance]
let rhead2 = @r.xstage2.xrap.x0.rhead[resistance]

foreach stage 1 2
  foreach state 0 1
    if $stage = 1
      alterparam lo1 = $state
      alterparam lo2 = 0
    else
      alterparam lo1 = 0
      alterparam lo2 = $state
    end
    reset
    if $stage = 1
      alter @r.xstage1.xrbp.x0.rhead[resistance] = 1e12
      alter @r.xstage1.xrbn.x0.rhead[resistance] = 1e12
      alter @r.xstage2.xrap.x0.rhead[resistance] = rhead2
      alter @r.xstage2.xran.x0.rhead[resistance] = rhead2
      alter rh1p resistance = rhead1
      alter rh1n resistance = rhead1
      alter rh2p resistance = 1e12
      alter rh2n resistance = 1e12
    else
      alter @r.xstage1.xrbp.x0.rhead[resistance] = rhead1
      alter @r.xstage1.xrbn.x0.rhead[resistance] = rhead1
      alter @r.xstage2.xrap.x0.rhead[resistance] = 1e12
      alter @r.xstage2.xran.x0.rhead[resistance] = 1e12
      alter rh1p resistance = 1e12
      alter rh1n resistance = 1e12
      alter rh2p resistance = rhead2
      alter rh2n resistance = rhead2
    end
    ac dec 40 1k 10g
    if $stage = 1
      let loop = -(v(o1n) - v(o1p))/(v(a1p) - v(a1n))
    else
      let loop = -(v(o2n) - v(o2p))/(v(a2p) - v(a2n))
    end
    let mag = db(loop)
    let phase = 180/pi*cph(loop)
    let tdc = mag[0]
    let fc = -1
    meas ac fc when mag=0 fall=1
    if fc > 0
      meas ac phc find phase at=fc
      let pm_deg = 180 + phc
    else
      * loop gain never reaches unity, so the loop cannot ring
      let pm_deg = 180
    end
    echo stage $stage lo $state dc loop gain $&tdc dB crossing $&fc Hz
    print pm_deg
  end
end
.endc
.end
