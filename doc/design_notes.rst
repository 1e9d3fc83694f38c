Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The entries under Layout were found by
the DRC and LVS of the drawn blocks, and all the others on the schematic.

AGC stages and bias
-------------------

Pair output resistance
   With the input pair at L = 0.15 um, gm/gds was about 19, so the pair's ro halved the load and a stage gave
   14 dB. The pair and the bias core's reference transistor were moved together to L = 0.25 um, where gm/gds is
   40 to 57, so the constant-gm tracking still holds.

Tail headroom
   With the gate bias equal to the output common mode, the tail had about 0.1 V left at ss_cold. A resistor from
   vdd to each gate now lifts the gate by 0.4 of the load drop.

Neutralisation over the corners
   MIM neutralising capacitors did not track Cgd over the corners, and stage 1 came close to oscillation at
   35 dB. Cross-coupled MOS dummies track Cgd, at the cost of about 1.5 dB of gain from their junctions.

Bias start-up stuck at ss_cold
   The first start-up circuit sensed the NMOS gate line through a weak pull-up and held the core at 0.3 uA at
   ss_cold. It was replaced by a detector on a PMOS copy of the core current driving a kick device.

Model bins with a negative Pclm
   W = 0.42 um, L = 20 um devices fall in a model bin that stops ngspice at the ss corner. Long devices are
   L = 10 um or series stacks of L = 10 um.

Rectifier and detector
----------------------

Native threshold against the level plan
   At L = 0.5 um the native nfet_03v3_nvt conducts 1 uA at about -0.2 V of Vgs, so a follower and diode of two
   natives needed rect_idle below 0 V to hold zb near 0.1 V. The follower is an nfet_01v8_lvt with its body at vss.

Square-law detection at small swings
   The follower recovers the rect peak less a log loss of M*UT times the logarithm of the peak factor and of the
   charge-to-idle current ratio, 60 to 200 mV in the first cut, so a 100 mV input gave a 12.6 mV step. The
   rectifier's conversion gain was raised with 10 x ib sinks on rect and rect_idle, and its output degeneration
   was removed.

Idle sink against ripple
   A 2 uA idle sink into 20 kohm (40 mV) exceeded the 28 mV step at the lower tap, so the constant-current droop
   set the ripple (0.445 of the step). The RC droop now sets it, and three RC sections after the follower give
   more ripple cut for each nanosecond of fall than one larger section.

zb following the native threshold
   With a fixed idle current into the rectifier load, rep moved from 0.21 V to 0.52 V over the corners. A bias
   loop in rect sets the driver's idle current so that a copy of the follower stack, driven from rect_idle, sits
   at ib times the reference resistor. A quarter-size replica for that loop put zb 60 mV off, because its current
   was a small difference of large currents, so the loop senses rect_idle itself.

Stacked lvt diode
   A second lvt device raised M from 1.57 to 3.22 but doubled the log loss and took 0.76 V of headroom at tt and
   0.97 V at ss_cold, so the step topped out at 0.355 V and 0.151 V. The stacked diode is a native device at
   L = 0.9 um, which stays in subthreshold near 0 V of Vgs. At L = 0.5 um it was well on and raised M by only 2 to
   7 %.

Small-signal gain at ff_hot with the native diode
   The -48 dBm step fell to 9 mV at ff_hot, because the detector's small-signal output scales as the rect swing
   squared over M*UT. A 4 uA idle sink with a 10 kohm discharge resistor and a larger rect load brought it back to
   54 mV (block run). The idle sink is above the 2 uA of the plan.

Stack node capacitance and the fall
   The stack's middle node adds about as much capacitance as the storage capacitor, which stretched the fall to
   14 to 16 ns. The discharge resistor was lowered to hold the fall under 12.5 ns.

Bias-loop amplifier in triode
   An lvt PMOS pair in the rectifier's bias-loop amplifier ran in triode with its output at 0.4 to 0.6 V, leaving
   a 49 mV loop error at ff_hot. A standard-Vt pair keeps it saturated.

Hold OTA, zero-level buffer and slicer
--------------------------------------

Slicer headroom at 0.1 V common mode
   The pfet_01v8_lvt pair's drains sat on the mirror load's Vgs, so the pair ran in triode and never switched.
   Short lvt loads and an lvt gain stage that trips at the load's own Vgs gave 1.5 to 2.4 ns.

Buffer first-stage gain
   At 0.1 V input the pair had 0.14 V across it against a mirror load, a gain of about 5, so zb moved 7 to 11 mV
   with load. The pair now folds into a low-voltage cascode NMOS mirror, and the class-A sink runs in weak
   inversion to stay saturated at a 0.1 V drain.

Miller polarity in the hold OTA
   A mirror-load first stage cannot drive the charging PMOS with the Miller capacitor taken from held. A folded
   cascode first stage with a PMOS top mirror drives the charger's gate directly.

Fast mode against the leak pole
   Fast mode raises the hold pole by switching a bleed to zb (1/255 of the divider) together with a 255 times
   larger charger. Both drop at once, so the slow charger carries exactly the divider leak at the same gate
   voltage.

Charge dumped by the fast charger switch
   A source switch released about 0.3 pC into held when it opened. It is now a small, long drain switch.

clr kick through the Miller capacitor
   Forcing the charger gate to vdd during clr kicked held by about 80 mV at release. The gate is parked at the top
   mirror's diode voltage instead.

Attack threshold of 250 mV
   The held-side load put the attack pair in triode at held = 0.1 V. An lvt diode load and a wider pair fixed it,
   and a shorter charger gate node brought the attack under one bit at tt.

Leakage into held at ff_hot
   L = 0.15 um switches and the attack charger leaked tens of nA into held, 130 to 190 mV above det. They are now
   L = 0.25 um and 0.5 um.

Divider too fast at ff_hot
   Two 500 kohm resistors with 2 pF gave 1.6 us at ff_hot. Two 625 kohm resistors give 2.0 to 3.05 us.

Slicer kickback onto mid
   mid comes from a 312 kohm source, so the data slicer kicked it by 13 mV on every edge. A 1 pF MIM capacitor now
   holds mid.

Hold offset at ff_hot
   The cascode bias diode put the fold nodes at 0.37 V, next to the tail at 0.376 V, so the input pair had 9 mV
   across it and held sat 8.5 to 9.5 mV below det. A lower cascode bias in slow mode, with extra current only
   during clr and fast, brings the offset under 1.6 mV at every corner.

Fold nodes on the rail in fast mode
   The first lower cascode bias put the fold nodes at 30 to 50 mV in fast mode, so the fold sinks ran in triode
   and the pair barely steered the charger gate. A narrower bias diode restored the fold headroom.

Charger gate walking while frozen
   With the first stage frozen during zeros and its pair current dumped to vss, the charger gate relaxed towards
   the mirror's diode and charged held during zeros, by 0.26 V in 1 us with no carrier at tt. After an AGC step
   the gate also kept the strong charging level of the previous setting, so held stayed above twice det and the
   bits after the step were lost (23 of 40 at ff_hot). The pair now dumps into a node held at the fold level, the
   gate is cut off the fold output while frozen, and both chargers are switched off at their sources. held then
   droops through the fast-mode bleed during runs of zeros in fast mode.

Folded slicer and the chain's operating point
   A folded slicer that switches at 0.1 V common mode at ff_hot was designed, but with it the whole chain's
   initial operating point fails at ss_cold, so the first-pass slicer stays in. That slicer does not switch at
   ff_hot with both inputs at 0.1 V, which is close to where the below slicer works at ff_hot (zb is 0.09 V).

AGC stages, second pass
   A resistor from stage 2's output straight to its own gate made stage 2's input look like Rb/(1+A), about
   1.8 kohm, which cost stage 1 about 3.5 dB. Stage 2's offset loop is now a T network with a MIM capacitor to
   vss. Neutralising MOS capacitors with drain and source on the output sat near threshold and spread the gain by
   over 2 dB over the corners; with the gate on the output only the overlap capacitance remains, which tracks Cgd.
   A gate lift of 0.4 of the load drop starved the pair's Vds at ff_hot, so it is now about a third.

Chain
-----

Hold parts missing from ook_core
   ook_core was first written without the fast-mode bleed and the mid capacitor that the hold cell was designed
   with. held rose to twice the step in fast mode and mid sat above the one level, so the first ones of the
   segment were lost (36 of 40 bits at tt). With both placed, prbs48 decodes 40 of 40 bits at every corner.

Loop over the input range
-------------------------

Wire loads
   The first netlists had no wire capacitance. Estimated loads (plain capacitors named cw_* and Cw*) on every
   net between cells and on the long inner nets of the larger cells lowered the -48 dBm step at tt from 132 to
   110 mV on the first-cut detector.

held locked above the one level
   With the first stage gated by data, held could sit above twice det's one level with data low on every one, so
   the hold never fell. agc_ctrl now synchronises data, and when it stays low for 9 clocks (225 ns, against the
   code's longest run of six zeros) in tracking, it reruns clear and fast at the same gain. The release re-arms
   only after data has been high, so silence cannot restart the sequence and below can still persist.

mid stale after a clear
   The divider's 0.3 us time constant kept the previous level on mid through fast mode, so the data slicer held
   the hold frozen. clr now presets mid to zb, and mid follows the bleed's midpoint while the bleed runs.

clr park too slow
   A PMOS switch onto a nA diode left the charger gate at the previous setting's strong level, so fast mode
   drove held to 394 mV at -28 dBm. clr now parks the gate on its own 2 uA diode through an NMOS switch, because
   the PMOS switch could not pass the 0.8 V park level.

Fold collapse in fast mode
   The top mirror's cascode ran in triode (its drain at 0.39 V), which gave a +10 mV fast-mode offset. The mirror
   was widened from W = 4 to 10 um and the fast fold sinks cut to 15 uA.

Kicks at the end of fast mode
   Dropping the fast currents in one step jumped the charger gate by 60 to 140 mV and pushed held up by 10 to
   25 mV through the Miller capacitor. The first stage now fades out of fast mode (the fast tail first, then the
   fold sinks) before the fast charger and the bleed drop together. Fading the fold sinks before the tail drove
   the tail node up by 1 V and kicked det by 45 mV, and a three-stage fade kept the bleed on into the next zeros
   at ss_cold (agcstep took 38 bits), so the fade is short and the tail goes first.

Hold variants that were removed
   A latch that ended fast mode while the first stage was frozen left the dump and fold states mismatched at
   reconnection and made the operating point ambiguous. Gating the bleed with data made held overshoot at small
   steps.

Slicer pair in triode at ff_hot
   With the pair's bodies on the tail, the lvt pair's threshold was 0.24 V, and at 0.1 V common mode the loads
   held the drains at 0.61 V against a 0.70 V tail, so only 85 mV was left across the pair and it never switched.
   With the bodies on vdd the pair has 0.17 V across it at 0.1 V, and at 0.65 V the tail stays at 1.37 V at
   ss_cold. The folded slicer was not needed.

zb moved by the detector's return current
   The main detector's discharge resistor returned about 11 uA into zb at -48 dBm (tt), and ota_buf's output
   impedance is 360 ohm at 10 MHz and 570 to 750 ohm from 30 to 480 MHz, so every burst edge moved zb by +7 to
   -6 mV. A 6.3 pF capacitor on zb removed only the carrier part (zb peak-to-peak from 0.155 to 0.105 of the
   step at tt). Both discharge resistors now return to vss, so the signal current stays off zb and the replica
   level shifts with the main one; zb then sits near 60 mV instead of 100 mV.

zb decoupling against the buffer's phase margin
   With the detector resistors off zb, the bare 6.3 pF load left ota_buf with 48 to 53 deg of phase margin. A
   series res_high_po of about 1.4 kohm with the capacitor gives 71 to 83 deg. With the resistors off zb the
   capacitor's size no longer mattered much (zb peak-to-peak of 0.031 of the step at tt with 6.3 pF behind the
   resistor, 0.032 with a bare 1.6 pF).

False trips from the hold's fast-mode bursts at ss_cold
   With fast mode held through a ramp, held burst to 0.17 to 0.21 V every 250 to 350 ns at ss_cold and released
   below for about 50 ns each time, so the first hunt bench reported a release at -46.3 dBm wherever the ramp
   started. A switch now counts only when the flag holds for about 70 ns on a 100 ns low-pass copy and held lies
   within half of det's step of det.

ngspice vectors between runs
   Every transient opens a new plot, and vectors made by let before a tran are not visible after it, so the hunt
   bench keeps its results in shell variables.

Rectifier bias loop at 19 deg
   The gate line's pole (82 kohm with about 0.45 pF, near 4 MHz) sat below the loop's 6.6 MHz crossover. Shorter
   gate resistors, a quarter-size tail, a larger compensation capacitor and a lead zero give 71 to 110 deg. After
   the rectifier load resistor was raised, ff_hot fell to 52 deg until the zero was added.

Larger rectifier output devices raised the offset
   At W = 80, L = 0.35 um, M12 and M13 gave 5.9 % of the step per sigma against 4.1 %, and 5.3 % with 20 x 20 um
   coupling capacitors, because the capacitive gate node loses more swing than the threshold mismatch shrinks.

Rectifier load resistor
   Raising R10 added little small-signal gain, because M12's output resistance at L = 0.15 um lies in parallel,
   and the larger gm times R raised M12's mismatch at det from 3.1 to 3.9 mV per sigma.

Fall at ss_cold set by the filter sections
   Cutting the storage capacitor's area by 28 % gained 0.3 ns. Shorter filter resistors (R2 from 4.6 to 3 um, R3
   from 6 to 4 um) gained about 1 ns and brought fall_hi40 to 11.7 ns at ss_cold.

Upper tap near the flat top at ss_cold
   At 0.28 V (87 % of the 0.32 V largest step at ss_cold) a hi40 ramp to -31 dBm never tripped. The upper tap is
   now 0.248 V above zb.

Lower tap below six sigma
   A lower tap of 27.5 mV lay below six sigma of the detector's own 5.9 mV and brought the hold's early release to
   tt (-44.4 dBm, ripple 0.23). The lower tap is back at 35.5 mV.

Budgets
-------

Window closure
   With the taps at dVhi = 0.248 V and dVlo = 0.0355 V above zb and 3 sigma of the window path at 12 mV,
   (dVhi - 3 sigma)/(dVlo + 3 sigma) is 4.97, or 13.9 dB of det. A 22 dB window of input needs this ratio to
   reach 10^(s*22/20), so the law's local slope s at the lower tap would have to be 0.63 or less. The det_law
   bench gives s = 1.69 at tt, 1.40 at ss_cold and 1.87 at ff_hot at the lower tap (the right side is then 72,
   35 and 114), so no choice of taps closes the window with this law. The diode load on the rectifier output
   compresses the top of the law, which is why the chain's window (hunt bench) is wider than this power-law
   bound, but the bottom is still the follower's near-square law. Closing it needs s near 1 at the bottom of every
   setting: a larger swing at the rect pins there, or a conversion that holds its shape over R and temperature.

Attempts at the window
   1. Taps alone on the first-cut law: block windows of 15.1, 18.3 and 15.1 dB at tt, ss_cold and ff_hot (20 and
      380 mV taps), hunt margin -4.0 dB at tt.
   2. A diode load (W = 4 um) on the rectifier output with a 30 um load resistor: block window 18.8 dB at tt.
   3. Diode load W = 8 um with a 40 um load resistor and the upper tap at 248 mV (the present design): hunt
      margin -1.7 dB at tt and -3.4 dB at ff_hot from the hi40 trip less the ripple release, and -4.2 dB (40/20)
      and -7.4 dB (20/0) at tt from the hunt bench, which takes both trips in one run.
   4. A doubled idle sink on top of 3: 0.5 to 1 dB more block window at the cost of current and droop, not kept.

Offset budget
   Each device's gate was shifted by one sigma of the kit's threshold mismatch in block runs with 0.07 V at the
   rect pins (a 66.8 mV det step), one device at a time, and det - rep was read.

   .. list-table::
      :header-rows: 1

      * - Device
        - Threshold sigma (mV)
        - det - rep per sigma (mV)
        - Pair sigma (mV)
      * - rectifier drivers M12, M13
        - 2.39
        - -3.89, +4.14
        - 5.68
      * - rectifier sinks M24, M25
        - 0.75
        - 0.75
        - 1.06
      * - follower M3
        - 1.29
        - 0.42
        - 0.60
      * - diode loads M26, M27
        - 1.68
        - under 0.01
        - under 0.01

   From the first-cut rectifier, M1, M4, M2 and R10 add 0.34, 0.15, 0.11 and about 0.4 mV of pair sigma. The
   detector's total is about 5.9 mV, of which M12 and M13 carry about 94 % of the variance, so halved at mid the
   detector alone gives 3 sigma of about 0.13 of the step against the 0.1666 allowed. In the chain, det - zb at
   rest over 6 samples had a sigma of 7.8 mV, which includes ota_buf. The first cut's mean of -0.070 came from the
   bench, which read mid while held was still decaying from its fast-mode overshoot.

Attempts at the offset
   1. M12 and M13 at W = 80, L = 0.35 um: 5.9 % of the step per sigma against 4.1 %.
   2. The same with 20 x 20 um coupling capacitors: 5.3 %.
   3. The present rectifier: 5.68 mV of pair sigma on a 66.8 mV step. The row gave no figure in 4 of 6 samples,
      because held had not settled within the bench's 3.2 us burst (24 to 75 mV above det in five samples).

Clock budget of the -48 to -8 dBm step
   Times are in bits from the step, from agcstep at tt.

   .. list-table::
      :header-rows: 1

      * - Event
        - Bit
      * - above trips through the attack path
        - 0.7
      * - first step down (two synchroniser clocks, one more clock, clock phase)
        - 3.3
      * - clear, 3 clocks
        - 6.3
      * - above re-armed, 2 clocks into fast mode
        - 8.3
      * - held reaches tap_hi
        - 8.75
      * - synchroniser and second step down
        - 11.3

   The code is final after 12 bits at tt and 21 at ss_cold, against 32.

Layout
------

MIM spacing at a plate's via stack
   The first ota_buf had 15 Magic errors (capm.11) and one KLayout error (capm.2b_a) at the Miller capacitor.
   The m3 landings of the via stacks on its plates stood 1.0 um from the bottom plate and count as unrelated
   metal3, although the bottom plate's own landing is on the same net. Both landings now stand 1.8 um from the
   plate, as in the detector's capacitors.

Ring tap beside a dummy tie
   In the passives block the m1-m2 via on each resistor ring's left bar, 2 um above the ring's bottom, left a
   notch under 0.14 um (met1.2, m1.2) against the m1 that ties the divider's lower dummy end to the same bar.
   The via was moved to 3.4 um, which is over the body of every stripe, even the 1.5 um one.

Divider stripe length read back
   Magic writes resistor lengths to 0.01 um, so 16 stripes of 38.875 um came back as 622.08 um a half. LVS
   passed, but the extracted netlist would simulate the rounded value. The halves are 20 stripes of 31.1 um,
   which read back exactly.

Open failures
-------------

Release against the below timer
   After a -8 to -30 dBm drop the 0 dB setting leaves a det step near 1 mV. Data goes high now and then on it,
   which re-arms the data-low release, and each release restarts clear and fast (every 0.78 us at tt), so below
   never persists for its 80 clocks of tracking and the gain never steps up (drop_step_up). The release has no
   purpose while below is asserted, because held then lies under the lower tap, so it must stay off then. This is
   not yet changed in agc_ctrl.
