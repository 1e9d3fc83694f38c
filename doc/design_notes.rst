Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The entries under Layout were found by
the DRC and LVS of the drawn blocks, those under Controller verification by the controller's testbench in Icarus,
and all the others on the schematic.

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

Detector model from the rect crest
   A first model whose rectifier reproduced the measured crests of rect (up and down from its idle level) and
   whose follower took M from 3 to 30 uA gave 0.63 to 1.16 times the transistors' det step between 30 and 100 mV
   at the pins at tt. A square-law follower fitted from 1 to 170 uA gave 0.30 to 0.74 times. Both come from
   hand-written block decks of that first cut, which were not committed. The follower's
   conversion at 480 MHz is not the quasi-static one of its DC I-V, so the model's rectifier law is fitted to the
   det steps of a swing sweep through the model's own follower instead (Detector model, below).

Model law fitted once from a crest table
   Fitting the law through the crests that a table of the model's step against a half-sine crest gives left
   2.2 dB between model and transistors at tt, because the law's offset and compression change the crest's shape
   that the table assumed. A damped Gauss-Newton fit of the law on the model's own swept steps gave 0.64, 0.48
   and 1.32 dB at tt, ss_cold and ff_hot with a sharp turn-on. The law turns on more softly at ff_hot, and a knee
   in the turn-on brought the three corners to 0.21, 0.50 and 0.70 dB. The figures before the knee come from
   uncommitted cuts of the model bench, and the last three from the committed bench (below).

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
   110 mV on the first-cut detector. The estimates of ook_core's own level (cw_* in spice/ook_core.spice) were
   removed once the core was drawn, because the chain benches now simulate its extracted netlist. The leaf cells
   keep their Cw* for the block benches, which simulate the schematics.

held locked above the one level
   With the first stage gated by data, held could sit above twice det's one level with data low on every one, so
   the hold never fell. agc_ctrl now synchronises data, and when it stays low for 10 clocks (250 ns, against the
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

Charger source switches and the fast bleed in zeros
   Both chargers were cut at their sources during zeros. The fast bleed (20 ns with the hold capacitor) then
   drained held in every zero of fast mode, so in prbs48 at tt (run prbs48_base) held swung between 24 and 81 mV
   through fast mode and was left at 34 mV (44 % of the 78 mV step) when it ended. Each source node also drained
   its charge into held after its switch opened, about 4 mV per zero at a 10 mV step in the block run of the hold
   with a modelled det (run blk/b0_0.01). The sources now sit on vdd and both chargers run through zeros at the
   frozen g, which carries the leak, so held holds in zeros in either mode. held still falls when it lies above
   twice the one level, because data then stays low and the controller's data-low release clears it.

Fast-mode offset from the top mirror
   With 15 uA fast fold sinks the top mirror carried 9 uA, and the difference between its diode voltage (0.61 V)
   and o (0.91 V at a 10 mV step) gave held 3.9 mV above det in fast mode at tt (block op run blk/opf1). The fold
   sinks are now 7.5 uA against the 12 uA fast tail, which gives 1.0 mV there and 0.2 to 0.9 mV at the -48 dBm and
   T_lo levels over the corners (ota_loop, run ol1). An lvt top mirror put the diode at 1.13 V and gave -8 to
   -27 mV, so it was not kept.

Park level above the weakest one level
   The 2 uA park diode left the fast charger at about 3 uA after clr, and with the fast bleed that holds held at
   15 to 18 mV, above a 10 mV one level. At a 10 mV step held then settled at 150 % of the one level in slow mode
   (block run blk/u2_0.01). A 0.5 uA park current starts held near 4 mV, and held then settles at 96 to 106 %
   (block run blk/u3_0.01).

Gating the bleed with data, second attempt
   A bleed switched off in zeros (a behavioural gate in the block run blk/g1_0.01) took held to 275 % of a 10 mV
   step in fast mode, because the source-switch charge then stayed on held. With the chargers running through
   zeros the bleed no longer needs the gate.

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

zb moved by the carrier on the rectifier's gate line
   At ff_hot zb's peak-to-peak over the -48 dBm segment was 0.091 of the 51.1 mV step (prbs48, schematic). A
   copy of that run with a 0 V source in every branch into zb split it up. The ladder current moved by 48 nA,
   the divider by 10 nA and the clr, bleed and mid-clear switches by under 0.5 nA, the taps moved exactly with zb
   (no slicer kick), and zb's carrier content was 0.03 mV. zb followed rep, which moved 4.4 mV with the bursts
   because rect_idle moved 10.5 mV (one-period averages). The output driver's gate go carries about 0.18 V
   peak-to-peak of carrier, and its 20 um bias resistor R9 put 58 mV of it on vgb, the gate line that the idle
   driver M13 shares through R12. vgb sits on the diode M11 at 1.7 uA (43 kohm), so M11 rectified the ripple and vgb
   rose by about 1.7 mV in every burst, and M13's current fell with it. R9 is now 100 um, which leaves 16 mV of
   carrier on vgb. Because go's gate branch then leaves vgb at a lower frequency, rect_loop_pm at ff_hot rises
   from 71.0 to 74.5 deg, and go keeps more swing, so the -48 dBm step grows.

   .. list-table:: prbs48 on the schematic, before and after the longer R9
      :header-rows: 1

      * - Corner
        - zb_pp_ratio before
        - zb_pp_ratio after
        - det step after (mV)
        - bits after
      * - tt
        - 0.031
        - 0.0018
        - 82.3
        - 40
      * - ss_cold
        - 0.011
        - 0.0007
        - 64.4
        - 40
      * - ff_hot
        - 0.091
        - 0.0082
        - 55.3
        - 40

   At ff_hot the upper trip of hi40 moved from -34.99 to -35.49 dBm and the lower release of ripple from -31.43 to
   -31.88 dBm, so the gap between them is unchanged, while fall_hi40 went from 7.19 to 6.89 ns and ripple_lo from
   0.203 to 0.202 (schematic).

   Two other cures were tried in the ff_hot copy. A 1 pF capacitor from vgb to vdd gave zb 0.43 mV, but vgb lies
   inside the rectifier's bias loop, and rect_loop_pm at ff_hot fell to 53.4 deg (65.2 deg with 0.24 pF). Splitting
   R9 with 1 pF to vdd at its midpoint gave zb 0.35 mV, but go lost swing into the 9 kohm half and the step fell
   from 51.1 to 43.6 mV.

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

Release against the below timer
   After a -8 to -30 dBm drop the 0 dB setting leaves a det step near 1 mV. Data went high now and then on it,
   which re-armed the data-low release, and each release restarted clear and fast (every 0.78 us at tt), so below
   never persisted for its 80 clocks of tracking and the gain never stepped up (drop_step_up 160 at every corner).
   While below is asserted held already lies under the lower tap, so agc_ctrl now keeps the release off then.
   drop_step_up became 105, 105 and 51 bits at tt, ss_cold and ff_hot (drop bench, commit 44fdb0d). The same
   change turned drop_0db at tt from 23 to 80 bits: -19.5 dBm lies under the 0 dB setting's lower release
   (-12.2 dBm at tt), and the earlier 23 bits came from releases that kept the hold at a det step under the lower
   tap, not from the window.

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

Detector model
--------------

``model/pkdet.va`` models the rectifier, the main detector and the replica of ook_core as one OpenVAF block,
``pkdet_va``. ``make model`` compiles it to ``build/model/pkdet.osdi``, and the model bench compiles its own copy
into its run folder. Every parameter is a model parameter that the bench sets from block runs of the leaf
schematics at the corner.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - inp, inn
     - differential carrier at the rect pins (no load)
   * - det
     - storage node of the main detector
   * - rep
     - storage node of the replica, the zero level
   * - ret
     - return of both discharge resistors (vss in ook_core)
   * - vss
     - ground of the followers, storage and idle sinks

The rectifier is a half-wave transconductance with a soft turn-on into a load that turns from a resistor into a
square-law diode (M26 on rect). With v = v(inp) - v(inn)::

   d    = gain knee [ln(1 + exp((v - offset) / knee)) - ln(1 + exp(-offset / knee))]
   rect = rect_idle + d / sqrt(1 + d / swing_max)     for d > 0, else rect_idle + d

The follower stack charges the storage node with an exponential current of slope M UT, against the discharge
resistor and the idle sink::

   i_f                = i_ref exp((rect - det - v_ref) / (m UT))
   c_store d(det)/dt  = i_f - (det - ret) / r_dis - i_sink (1 - exp(-det / v_sink))

rep obeys the same equation with rect held at rect_idle, so the model's zero level comes from the same follower.
UT is kT/q at the simulator's temperature.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Extraction (block run of the schematic)
   * - m, v_ref
     - pkdet with ib off and ret at vss, in swept from 0 to 1.5 V: least-squares slope of ln I(vdd) against
       v(in) - v(hold) from 3 to 30 uA, and the voltage of that line at i_ref = 10 uA. The same run against
       v(in) - v(stack) gives m_follower, M of the follower alone.
   * - r_dis
     - v(hold) over I(vdd) in the same run, above 1 uA
   * - c_store
     - RC / r_dis, where RC is the time constant of out falling toward ret from 80 to 20 % after in drops from 1 V
       to 0 V, with ib off
   * - i_sink, v_sink
     - current into ret with ib at 10 uA and in at 0 V, ret at 0.1 V (hold near the zero level) and at 0.5 V
   * - rect_idle
     - mean of rect_idle at rest in the swing sweep
   * - gain, offset, knee, swing_max
     - damped Gauss-Newton fit (8 passes) of the model's det step to the transistors' over the swing sweep, 12
       amplitudes from 0.8 times the weakest level's amplitude at the pins to 1.25 times the strongest. The first
       estimate comes from a table of the model's step against a half-sine crest.

The stack's log slope rises with current, because the native diode leaves weak inversion: 1.69, 2.61, 4.61 and
7.60 from 0.1 to 1, 1 to 10, 3 to 30 and 10 to 60 uA at tt (1.64, 2.08, 2.91 and 4.14 for the follower alone).
M is taken from 3 to 30 uA, about the replica's rest current of about 8 uA.

The model bench (``benches/model.tcl``, bench ``model`` in ``signoff/ook.toml``) then drives the rectifier with
both detectors and the model alike, through 400 ohm a side at a 1.2 V common mode with 20 fF on det and rep, at
every level from -48 to -8 dBm in 2 dB steps and with every setting whose planned range holds it (40 dB from -48
to -36.4 dBm, 20 dB from -40.5 to -16.4 dBm, 0 dB from -20.5 dBm up). The amplitude at the pins is the level's
1.259 mV at -48 dBm times the stage gain of an AC run of both AGC stages into the rectifier at that corner. Each
amplitude is held for 80 ns in rising order, and the step is the mean of det less the mean of rep over its last
30 ns. step_err_db is the largest difference of the two steps in dB over the 25 amplitudes.

The figures below come from ``signoff sim signoff/ook.toml model --corner tt --out build/sim_model`` and from
``make window`` (ss_cold, then ff_hot) on commit 6784fa2, block runs of the leaf schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - step_err_db (model_step, at most 1)
     - 0.214
     - 0.501
     - 0.700
   * - worst level (dBm) and setting (dB)
     - -32 at 20
     - -38 at 40
     - -44 at 40
   * - largest difference over the swing sweep (dB)
     - 0.203
     - 0.851
     - 0.703
   * - m_diode, m_follower
     - 4.610, 2.914
     - 5.609, 3.101
     - 3.546, 2.794
   * - m_ratio (model_m_diode, at least 1.1)
     - 1.582
     - 1.809
     - 1.269
   * - v_ref (mV)
     - 425.6
     - 577.9
     - 222.0
   * - r_dis (kohm)
     - 10.91
     - 11.87
     - 9.85
   * - RC (ns, model_rc_fall, at most 10.38)
     - 8.735
     - 10.251
     - 7.360
   * - c_store (pF)
     - 0.800
     - 0.863
     - 0.747
   * - i_sink (uA), v_sink (mV)
     - 5.95, 104.0
     - 6.19, 98.1
     - 5.74, 118.0
   * - rect_idle (mV)
     - 446.1
     - 596.0
     - 237.8
   * - zero level, transistors and model (mV)
     - 60.4, 55.0
     - 63.4, 56.6
     - 54.2, 50.8
   * - gain, offset (mV), knee (mV), swing_max (mV)
     - 27.29, 13.54, 5.63, 73.1
     - 19.68, -3.70, 12.34, 100.4
     - 11.74, 21.47, 14.71, 150.8
   * - stage gain at 40, 20 and 0 dB (dB)
     - 35.26, 16.66, -5.49
     - 33.65, 16.04, -4.41
     - 34.90, 16.38, -5.70
   * - rect crest at the weakest level (mV)
     - 83.6
     - 142.4
     - 48.1
   * - least RC for the ripple, with the diode and without (ns)
     - 2.61, 3.85
     - 3.79, 4.79
     - 0, 1.78
   * - model_rc_ripple, RC less the first of these (ns, at least 0)
     - 6.13
     - 6.46
     - 7.36

The law's four parameters trade against each other, so their values move between corners more than the steps
they give. The planted fault ``tests/faults/pkdet_diode_shorted.patch`` wires the follower's source to hold. In a
scratch copy of commit af28a43 with the patch applied, ``signoff sim signoff/ook.toml model --corner tt`` gave
m_ratio 1.000 (m_diode and m_follower both 2.642), so model_m_diode failed, while model_step gave 0.202 dB.

Storage-capacitor window
   The bounds follow equations (3) to (5) of "A Wideband OOK Receiver for Wireless Capsule Endoscope" (Section
   III.B) with the constant discharge current replaced by the discharge resistor. The droop while the follower is
   off is then step (1 - exp(-t_off / RC)), and a ripple of at most a quarter of the step needs
   RC >= t_off / ln(4/3). The follower is counted off where its current lies more than a factor e below its crest
   value. On a cosine crest of height V_c the exponential law conducts for acos(1 - M UT / V_c) on either side of
   the crest, so ::

      t_off = Tc (1 - acos(1 - M UT / V_c) / pi),     t_off = 0 once M UT >= 2 V_c

   with Tc = 2.083 ns and V_c the model's rect crest at the weakest level. Without conduction (t_off = Tc) this
   is the 7.24 ns of the plan. The fall to 30 % of the step in 12.5 ns needs RC <= 12.5 ns / ln(1/0.3) =
   10.38 ns. A larger M widens the window from below, and at ff_hot, where the weakest crest is 48 mV, the stack
   with its diode conducts over the whole period and the lower bound vanishes. The droop is counted on the step
   alone, as for a resistor returned to zb. In ook_core the resistor returns to vss, and the filter sections after
   hold, which cut the ripple at det, are not counted. ss_cold sits 0.13 ns under the fall bound.

   .. image:: rc_window.png

   ``doc/rc_window.png`` is written by ``make window`` (``tools/plot_window.tcl`` from the model bench at ss_cold
   and ff_hot, commit 6784fa2). The marks are each corner's RC at the M of the follower alone (open) and of the
   stack with its diode (filled).

Planted diode fault crashed the law fit
   With the stacked diode shorted, the model bench's law fit at ss_cold drove ngspice into a failed run
   (law6.sp) in the clean-clone CI of da2b06d, so the fault gave no figure instead of failing model_m_diode, and
   signoff counts a crash as no catch. The row now reads the bench ``follower`` (``benches/model.tcl follower``),
   which stops after the follower I-V, and the patched copy gives m_ratio 1.000 at tt and ss_cold against 1.1.

Controller verification
-----------------------

agc_ctrl is checked in Icarus by a self-checking testbench around a behavioural model of the chain and by a reset
test, which ``benches/logic.tcl`` compiles and runs (the command bench logic, ``make logic``). It is also taken
through the stock OpenROAD flow on sky130hd by ``flow/agc_ctrl.tcl`` (the command bench flow, ``make flow``).
Both benches have no analog corner.

The model chain in ``rtl/bench/logic_bench.sv`` turns the input level and the gain of the setting that lo1 and
lo2 select into det's one level, through a power law with a flat top at 1.4 times the upper tap. Its slope puts
every setting's lower release one window width below its upper trip. held is preset to zb during clr. In fast mode
it approaches a landing share of the one level with the fast time constant, and afterwards the one level with the
slow time constant, both only while data is one. A fast-attack path charges held towards det/1.25 whenever det
lies above 1.25 times held. above and below compare held with taps of 248 and 35.5 mV, and data is one for a one bit whose det
lies above half of held. The clock runs at 40 MHz, the PRBS7 data at 40 Mb/s with a phase of its own in each
chain, and the model steps every 5 ns between clock edges.

Windows narrower than the gain step are not claimed. With such a window a level between one setting's upper trip
and the next setting's lower release steps down and back up whatever the controller does, and that gap is the
analog window's own failure (agc_window and hunt_margin in ``signoff/pending``). Every model chain's window is wider
than its larger gain step by 2 to 8 dB. The landing of fast mode is swept within 4 % of the one level only, so the
chain's present landing near 58 % at tt (hold_acquisition) lies outside what the bench claims.

.. list-table:: Ranges of the nine model chains
   :header-rows: 1

   * - Parameter
     - Range
     - Measured on the chain
   * - upper trip of the 40 dB setting
     - -40 to -29 dBm
     - -37.89 to -34.25 dBm from hunt and hi40 at the three corners (``signoff sim`` of every bench, schematic,
       commit 12de173), -29.5 dBm from hi40 at ss_cold (``signoff sim signoff/ook.toml hi40 --corner ss_cold``,
       extracted core, commit e5aaca8)
   * - gain step of each stage
     - 16.5 to 21.5 dB
     - 19.02 to 20.78 dB from agc_ac at the corners (first cut), 16.6 dB at the ff_hot_lv crossing (``make
       crossings``, commit 44fdb0d), and 18.6 dB between the 40 and 20 dB upper trips from hunt at tt (commit
       44fdb0d)
   * - hunt margin (window less the larger step)
     - 2 to 8 dB
     - -3.9, -2.2 and -5.2 dB for the 40/20 dB pair from hunt (CI of commit ae02378, schematic), the gap that is
       not claimed
   * - fast-mode time constant while data is one
     - 5 to 40 ns
     - held crossed tap_hi 61 ns into fast mode in agcstep at tt (commit 12de173), and agc_settle gave 12, 20
       and 11 bits (clean-clone CI of commit 2255b65, extracted core)
   * - fast-mode landing
     - 0.96 to 1.04 of the one level
     - near 0.58 at tt (hold_acquisition, not claimed)
   * - slow-mode time constant
     - 0.5 to 5 us
     - the divider's 2.0 to 3.05 us

The bench predicts the outputs of every clock from the documented rules, applied to its own samples of above,
below and data as the synchronisers take them, and compares them with agc_ctrl's.

.. list-table:: Rules checked on every clock
   :header-rows: 1

   * - Rule
     - Check
   * - step down
     - exactly when above, sampled two clocks back, is set in tracking or after the first two clocks of fast
       mode, below code 2
   * - step up
     - exactly when below has been sampled set on 80 consecutive clocks of tracking, above code 0
   * - release
     - clr at the same code exactly when data has been sampled low on 10 consecutive clocks of tracking, below is
       not set, and data has been sampled high outside clr since the last clr
   * - sequence
     - clr for 3 clocks, then fast for 10, never both, after reset, after every gain change and after every release
   * - outputs
     - lo1 set for codes 1 and 2, lo2 for code 2, no unknown bit, the reset values while rst_n is low

.. list-table:: Cases of every model chain
   :header-rows: 1

   * - Case
     - Stimulus
     - Check besides the rules
   * - from reset
     - every 0.5 dB from -50 to -6 dBm, 5 us each
     - steps down only, to a code whose window holds the level within the landing's tolerance
   * - strong step
     - -48 dBm, then -8 dBm at a bit edge
     - code 2 after exactly two steps down, the last within 32 bits
   * - steps between settings
     - between the middles of the three settings, both ways
     - the new code after exactly the steps between the two
   * - drops
     - from near the top to near the bottom of each setting
     - no gain change, one release
   * - edges
     - 10 us at each upper and lower edge and 0.25 dB either side, after settling in the setting
     - at most one gain change, outwards
   * - silence
     - the carrier off in each setting, then back
     - one release, then steps up to code 0, and steps down only when the carrier returns
   * - silence under the lower tap
     - a drop under the lower tap, then the carrier off while below is set
     - no release, steps up to code 0

A last case drives the inputs directly, one clock either side of each rule's length: low data for 8 to 11 clocks,
above for 1 to 9 clocks through clr and the re-arm, below for 79 to 81 clocks, and data high only during clr. The
bench counts the cases with at least one failed check and prints each with its first failed check.

The reset test ``rtl/bench/logic_reset.sv`` asserts rst_n with the inputs unknown, then runs through clear,
acquisition, tracking, a step down, a release, a step up and a reset during tracking at code 2. It reads every
output bit at every falling edge (259 reads), counts each x or z in unknown_outputs, and stops with an error when a
phase was not reached.

``signoff sim signoff/ook.toml logic --corner tt`` on commit 28ae952 gave failures = 0 and unknown_outputs = 0 in
about 17 s of one core. The strong step's code was final after 14.1 to 15.9 bits in the nine chains. With
``tests/faults/agc_above_armed_in_clear.patch`` applied to a copy of the same commit, ``tclsh benches/logic.tcl``
gave failures = 731.

.. list-table:: Flow settings (``flow/config.mk``, ``flow/agc_ctrl.sdc``)
   :header-rows: 1

   * - Setting
     - Value
   * - corners
     - slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95), repaired at both
   * - repair margins
     - HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN 0.1 ns
   * - clock
     - 25 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - derate
     - 0.95 early and 1.05 late on cells and nets
   * - ports
     - inputs 0 to 5 ns after the clock from a buf_2, outputs 0 to 5 ns with 20 fF
   * - floorplan
     - 70 by 70 um die, 50 by 50 um core, sized for the power grid's 27 um strap pitch
   * - synthesis
     - read_slang (SYNTH_HDL_FRONTEND = slang)

``flow/corner_slack.tcl`` runs in the flow's final report step and writes the worst hold and setup paths of each
corner to ``6_corner_slack.rpt``. ``flow/agc_ctrl.tcl`` reads route_violations from the routing log's last
violation count (checked against its DRC report) and antenna checks, derate_pct from the SDC that the flow writes
at the end, and the worst slack of each corner from that report.

.. list-table:: Flow figures (``signoff sim signoff/ook.toml flow --corner tt``, commit 28ae952)
   :header-rows: 1

   * - Figure
     - Value
   * - cells after synthesis
     - 131
   * - instances after the flow
     - 337 (157 fill, 30 tap, 16 timing repair buffers, 8 clock tree cells, 30 registers, 96 logic cells)
   * - route_violations
     - 0
   * - derate_pct
     - 5
   * - worst_slack_slow_ns
     - 0.3632, the removal check of rst_n at a register (worst late check 17.46 ns, recovery)
   * - worst_slack_fast_ns
     - 0.1512, the same removal check (worst late check 18.92 ns, setup)
   * - run time
     - 2 to 2.5 minutes on 2 cores

The flow's ``make lvs`` was not run, because it fails as installed on sky130hd.

Release one sample early
   The release fired on the clock after data had been sampled low on 9 clocks of tracking, whatever the tenth
   sample was, so RELEASE_CLOCKS = 10 gave a release after 9 clocks of low data, even with data already high
   again. The logic bench found it with data low for exactly 9 clocks. The release now also needs the latest
   sample low, so it comes after 10 clocks (250 ns) of low data, on the same clock as before while data stays
   low.

$isunknown in Icarus
   Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known, so every output of the
   first bench counted as unknown. The benches reduce the outputs with an exclusive or and compare the result
   with x instead.

Layout
------

Four sub-blocks of the core are drawn by ``layout/ook_core.tcl`` from the kit's Magic generators, each as a top
cell of its own that ``make layout`` writes: the detector block (ook_det: rect, the main detector xdet and the
replica xrep), ota_buf, ota_hold, and the passives and switches of ook_core (ook_passives). The core is
assembled from the four blocks (below). Every transistor group is a row of generator units whose guard rings overlap on their
shared bars. In ota_buf, ota_hold and ook_passives every net runs on an m2 bus to its own m3 track in a spine
column at the block's left edge, and so do the nets of ook_det that carry no carrier (bias, ctl, vref, the
detectors' hold and filter nodes). The rectifier's signal path fills the lower part of ook_det. Its rows (the input
pair M9/M10, the sinks M24/M25 with the tails M2 and M3, the drivers M12/M13, the diode loads M26/M27, the
followers M3 of both detectors and the replica follower M15) end against a column of short local m3 tracks, one
for each of gp, gn, dp, dn, go, goi, rect, rect_idle, tailp and tailn. In these rows the buses inside a row are
spread over the height of the strips, and the gate buses stand 1.6 um apart. The path's passives (R9/R12, C3,
R10/R13, R5/R6, R2/R3, C1, C2, R4 and C4, in that order) stand in one row on the other side of the column, and
their signal ends reach it on m2 and then m4. rect and rect_idle reach their ports at the tops of their spine
tracks by m4 stubs. The detectors' stacked diodes and sinks, the bias loop and their passives are placed above,
on the spine. In ook_det the matched pairs alternate within their rows between end dummies (M12/M13, M24/M25, M26/M27, M9/M10, M3 and M4 of both detectors,
R1, R2/R3, R9/R12, R5/R6, R10/R13), and the sinks M2 of both detectors are split in two about their mirror
inputs M1.

In ota_hold the strips of the units 1 um wide and less (the logic, the switches and the long stacked devices)
are too short for buses inside their rows. These units have their gate contact on top and take their strips,
and their gate beside the right ring bar, down on m1 to buses below the row. Both input pairs and the paired
mirrors stand between dummies: M31/M32, M22/M23 and M18/M19 in abba order, M33 between the two halves of M34,
and the slow sink stacks M16 M54 and M17 M55 in abba order. M10/M11 and M24/M25 have one finger each and stand
side by side. ota_hold covers 27892 um2 (ota_hold.area_um2 in sign-off).

The top cell ook_core holds the sub-blocks as instances in one row, 3 um apart with their tops aligned, in the order
ota_buf, ook_passives, ota_hold and ook_det. Because every port sits at a block's left edge, zb then crosses only
ota_buf, held only ook_passives and det only ota_hold, and the long run is rep from ook_det back to ota_buf, which
carries a settled level. Each port track is carried straight up into a channel above the row, where a horizontal
track joins the blocks. vss runs on m1 straight from the blocks' m1 tracks and vdd on m4 with three vias at each
riser, both 2 um wide, and every other net runs on m4. The ports of ook_core are labelled on these tracks in the
order of its ``.subckt`` line. The core measures 460 by 257 um, and signoff gives ``ook_core.area_um2=1.1829e+05``
(ook_det 35451, ota_hold 27892, ook_passives 12122 and ota_buf 3354 um2 on their own), on commit 5c67a00.

Empty selection read as a device
   Magic returns a box of one internal unit for a selection that holds nothing, so the terminal read-back of the
   native device took the empty ndiffc selection as its contact row and put every strip at the origin. A selection
   now counts only when it is wider than one unit.

Resistor ends at the array centre
   The stripe width was taken from the bounding box of all the bodies, which made the pitch zero and put both ends
   of R2a and R2b (and every other pair) on one drop, shorting main to replica. The width is the generator's own w.

Native tip implant between units
   HVNTM is cut back around every p+ tap, so two native units sharing one ring bar left 0.66 um between their
   implants against the 0.7 um of hvntm.2. Bars that only abut fail instead, because Magic allows no contact to abut
   across subcells. Native rings stand 0.6 um apart.

Gaps in the ring's metal
   The generator's m1 on a ring bar stops 0.05 um short of the bar's centre, so overlapped rings left m1 slots
   between units. Each row draws its own m1 bar over the whole row.

Gate strap against the via landing
   With contacts alternating at L = 0.15 um, the strap that joins the top and bottom gate pads sat 0.075 um from the
   via landing on the last strip. The strap is 0.42 um from that strip's centre.

Diode join onto the next strip
   One m1 box from the drain strip down to the gate pad also touched the lower end of the source strip at
   L = 0.15 um, which shorted vgb to vdd at M11, and left 5 nm notches at L = 0.5 um. The join is two boxes, a column
   under the drain strip and a row at the pad's height.

Metal3 area at single landings
   A 0.38 um square m3 landing under via2 is below the 0.24 um2 of met3.6. Landings on m3 are 0.5 um square.

Gate pads alone
   The generator's gate pads have 0.067 um2 of m1, so a generated cell checked on its own shows met1.6 errors. They
   clear in the block, where every pad is wired.

Top cell named by its path
   Magic's save with a path renames the cell, and the GDS top cell came out as build/layout/ook_det. The GDS is
   written from inside the output folder.

R4 below the shortest drawable length
   The generator draws a res_high_po body 0.16 um shorter than its l, and P+poly.1a needs a body of at least 0.35 um,
   so R4 (res_high_po_1p41, L = 0.3 um) could not be drawn. At 0.1 V across it the model gives 705 ohm at
   L = 0.3 um, 596 at 0.51 and 676 at 1.5 (tt), and L = 1.65 um matches the 705 ohm, so R4 became 1.65 um in the
   schematic and the layout. rect_loop's phase margins did not move (112.5, 112.4 and 74.5 deg), but the -48 dBm
   det step fell from 82.3 to 65.3 mV at tt, 50.5 at ss_cold and 41.2 at ff_hot (prbs48 in CI on commit
   ae02378). The short bodies have a strong voltage coefficient in the model: with 0.5 V across them and at
   480 MHz they show 361 ohm at L = 0.3 um, 384 at 0.51 and 633 at 1.65, so the 0.1 V match chose the wrong
   length. R4 is now 0.51 um, the shortest drawable length, in the schematic and the layout, and prbs48 at tt
   gives a 79.2 mV step again (schematic, `signoff sim signoff/ook.toml prbs48 --corner tt` on commit 4de53de).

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

Top-plate stack over the tallest capacitor
   The first ota_hold had three Magic errors (capm.11) and one KLayout error (capm.2b_a) at C1. cap_row puts the
   first capacitor's top-plate bus 1.2 um above the tallest plate of the row, and C1 was both, so the m3 landing
   of its via stack stood closer to the MIM than the 1.34 um of capm.11. C1 is now last in its row, and its bus
   stands 3.6 um above the plate.

Resistor implant lost on a second write
   Once the core was written after its blocks in the same Magic session, its GDS had no rpm layer (86/20), and LVS
   read every high-resistance poly resistor as res_generic_po (25 after parallel ones are merged). Magic 8.3
   (revision 629) drops that layer, which a bloat-all rule makes, from every resistor cell that an earlier
   ``gds write`` of the session has already written. A ``drc check`` over each cell before its write restores it,
   and the blocks' GDS are unchanged layer by layer against a first write.

Slots between supply via landings
   The first core had 32 Magic met3.2 errors and 6 KLayout m3.2 errors where the vdd risers meet their 2 um m4
   track. Each of the three via3 cuts, 0.7 um apart, had its own 0.5 um m3 landing and the riser stopped at the
   middle one, which left 0.2 um gaps. One 0.5 um m3 strip now runs under the whole row of vias.

Rectifier gain lost on the spine
   The extracted core at tt, with a fixed -20 dB (of 1 V) carrier at the rect pins, settled det at 0.097 V
   against 0.178 V on the schematic. Every net of ook_det ran to its own track in the spine column, and the
   path's resistors and capacitors stood in the far passive rows, so each signal net ran most of the block's
   height beside its neighbours and carried 40 to 130 fF. The signal path now has its own rows, local tracks and
   passives (above), and det settles at 0.152 V in the same bench, which is still short of the 0.170 V aim
   (5 % of the schematic). The table gives each net's total extracted capacitance, from the lines starting
   with C in the extracted ook_core.

   .. list-table:: extracted capacitance of the signal nets, fF
      :header-rows: 1

      * - Net
        - Spine
        - Local
      * - gp
        - 82.0
        - 37.1
      * - gn
        - 76.4
        - 37.9
      * - dp
        - 81.7
        - 34.5
      * - dn
        - 40.6
        - 12.3
      * - go
        - 81.8
        - 42.7
      * - goi
        - 87.5
        - 48.5
      * - rect
        - 102.5
        - 69.8
      * - rect_idle
        - 133.5
        - 88.5
      * - tailp
        - 74.6
        - 36.8
      * - tailn
        - 69.2
        - 39.3

   About 14 fF of gp and gn and 18 fF of dp and go is the fringe between the plates of C1, C2 and C3, which is
   in parallel with the capacitor. By Magic's area and fringe values, most of the rest should be the bottom
   plates of C1 to C4, the strips and gate straps inside the rows, and the stubs from the local column to the
   spine, which wiring alone does not remove. With C3 beside C4, go and goi had 15 fF between them, and with
   R10/R13 at the far end of the passive row rect and rect_idle had 36 fF. Both pairs were moved apart, to 1.2
   and 14 fF.

Detector outputs side by side on the spine
   In the extracted core det and rep had 38 fF between them and the input tracks inp and inn 20 fF, because their
   spine tracks were neighbours. The main detector's data then reached zb through ota_buf, and prbs48 on the
   extracted core at tt gave a zb ripple of 0.054 of the step against the 0.05 allowed (commit 74e6cda). The spine
   now keeps inp and inn two empty slots apart and puts bias tracks between det and rep. det to rep fell to
   17 fF, which is now in the detector rows, and the ripple at tt to 0.039 (commit f5009a4, which also has the
   detector capacitors below). ff_hot still misses at 0.053. The suspects are the main and replica hold and
   filter nodes, which couple by 22 and 25 fF in the detector rows.

Passive lines across the capacitor risers
   The first local column took the signal lines of the passives onto m4 at each passive's own end. Those lines
   crossed the m4 risers from the top plates of C3 and C4, and ook_det's LVS found two capacitors fewer, seven
   nets fewer and a capacitor's bottom plate on vdd. Lines from the passives now run on m2 to the left edge of the passive
   row and go up to m4 only there, as the spine's crossings do.

Detector too slow after extraction
   On the first extracted core the wiring added about 70 fF to each detector's hold and filter nodes and 100 fF to
   det and rep, against the 5 to 15 fF that the estimates had assumed, so the discharge took about 35 % longer.
   core_fall rose to 13.11 ns at ss_cold (10.29 at tt, 8.14 at ff_hot) and fall_hi40 to 14.59 ns at ss_cold,
   both against 12.5 ns (``signoff sim signoff/ook_core.toml core`` on commit 5c67a00 and ``signoff sim
   signoff/ook.toml hi40 --corner ss_cold`` on commit e5aaca8, extracted core). The capacitors now give up what
   the wiring adds: C1 is 8 um and C2 9 um square (from 10 and 11 um), and C3 is gone, because the wiring of out
   alone is larger than it was. The estimates in pkdet carry the extracted values (55, 70, 70 and 100 fF on stack,
   hold, filt and out), so the block benches see the same loads. core_fall at ss_cold came back to 9.07 ns
   (``signoff sim signoff/ook_core.toml core --corner ss_cold``, extracted core, commit f5009a4).

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the sensitivity is an
estimate from ``.noise`` at the operating point, not a count of errors. The noise bench (``benches/noise.sp``)
holds ook_afe at the 40 dB setting in slow mode (lo1, lo2, clr and fast low through kit buffers), with the
extracted core, the 50 ohm source and the coupling capacitor of the chain benches, and the default solver. It
makes four ``.noise`` runs and one short transient:

- one res_high_po (10.9 kohm) and one res_generic_po like the termination (50.1 ohm), each against 4kTR at 1 MHz.
  Both gave a ratio of 1.000, and the post script fails the run outside 0.95 to 1.05.
- the carrier band, 460 to 500 MHz, at the rectifier pins (o2p against o2n) referred to the source voltage. This
  is -80.4 dBm of available noise, a noise figure of 17.4 dB at 27 C.
- the data band, 0.1 to 20 MHz, at the data slicer's inputs (det against mid). This is 1.83 mV rms. The lower
  edge of 0.1 MHz is where the mid divider starts to follow, and the data slicer's own noise is not included.
- a -54 dBm carrier for 140 ns from the operating point, whose det step over zb is 11.1 mV.

``benches/post/noise.tcl`` turns these into a level. A 40-bit segment is free of errors with a probability of
0.999 at a bit error rate of 2.5e-5. The paper "A Wideband OOK Receiver for Wireless Capsule Endoscope"
(Section IV) takes 12 dB of SNR for 1e-3, and the Gaussian margin (step over twice the rms noise) grows from 3.09
to 4.06 between the two rates, so the required SNR is 14.4 dB. The carrier band alone then gives -66.1 dBm. The
data band gives a margin of 3.04 at -54 dBm, and the step is taken to fall with input power below it, as the
detector's square law does. With both noises added at the decision, the estimate is -52.6 dBm against the
stretch row's -54 dBm. The stretch row gates nothing, so the miss stands in ``signoff/pending`` as
det_noise_sensitivity and not under the row's own key. These figures are from
``signoff sim signoff/ook.toml noise --corner tt`` on commit bcc31df (extracted core, about 70 s of one core).

Two more ``.noise`` runs were made by hand on the bench's run deck at tt and are not part of the bench. With mid
alone as the output the data band carries 0.08 mV, so almost all of the 1.83 mV is on det. The per-device
summary of the det against mid run puts the largest shares on the bias core's diode transistor (XM1), the input
device of the rectifier's bias mirror inside ook_core and the mirror's output device in the bias cell (XMo_rect),
with flicker and channel noise both, because the rectifier's idle current reaches det with no filter. A filter on
that bias line (res_high_po and a MIM capacitor at the mirror gate) is the likely fix and has not been tried.
prbs54, whose devices make no noise, still decodes 40 of 40 bits at -54 dBm.

CI time
-------

CI over its two hours
   The clean-clone CI after commit 2236ee4 did not finish within its 7200 s: the sign-off of
   ``signoff/ook.toml`` alone needs about 330 us of chain transient at a step of at most 50 ps, and eight ngspice
   runs on this machine give only about 3.9 times the throughput of one (``doc/records.rst``, CI load on this
   machine). Magic extracts each finger as a transistor, so the chain evaluated 336 transistors in the core, 42 of
   them dummies with all terminals on one net, where the schematic has 137. The chain benches now simulate the
   extraction with its parallel fingers merged (m and mult set to the count, the dummies left out), which gives the
   same figures at tt and runs about a third faster at eight runs at once; every chain bench but prbs48 steps at
   most 70 ps, which moved the -48 dBm step by 0.3 to 1.0 %; and the window trips left the offset bench for a
   record. The offset bench still waits 3.2 us for the levels to settle, because one sample's det was still
   drifting at 1.7 to 2.0 us.

Open failures
-------------

Held drop at the end of fast mode
   In prbs48 at tt (run prbs48_c1) held rises to 66 mV by the end of fast mode and then falls to 48 mV over the
   25 ns fade while data is high and det sits at 80 mV. The fast tail fades first while the fast charger and the
   bleed are still on, so the top mirror's error moves g without a pair to correct it, and held follows g through
   the bleed. held then creeps to 59 mV (76 % of the step) by 1.7 us, and mid sits at 31 to 36 % of the step. The
   fold sinks must fade with the tail, or the bleed and fast charger must drop before the tail fades with the
   Miller kick taken some other way. This is not yet changed.

   A block run of ota_hold with det held 80 mV above zb and gate high (run blk_fade, tt, schematic) shows the same
   drop, to 80 % of the step about 35 ns after fast falls. The tail fade is not what starts it. pfon drops the
   cascode bias vcas as soon as fast falls, while the fast tail and fold sinks still run at full current, so the
   fold nodes fall from 0.39 to 0.17 V, o and g step up by 15 to 30 mV, and the tail then fades before the loop
   has brought held back. The attempts below are all block runs at tt on the schematic. None of them has been
   run in prbs48 yet.

   .. list-table:: held after fast mode in the block run, as a share of the step
      :header-rows: 1

      * - Change
        - Lowest
        - At 700 ns
        - At 1.5 us
      * - none
        - 80 %
        - 88 %
        - 101 %
      * - vcas switched by chgb, with the bleed
        - 100 %
        - 118 %
        - 115 %
      * - fast fold sinks biased from a one-eighth replica of the fast tail
        - 83 %
        - 86 %
        - 103 %
      * - both of the above
        - 100 %
        - 114 %
        - 116 %
      * - vcas switched by tg, with the tail
        - 91 %
        - 100 %
        - 106 %
      * - vcas switched by tg, with the replica
        - 91 %
        - 97 %
        - 108 %

   Switching vcas with chgb keeps held flat through the whole tail fade. The step then comes after the bleed
   has dropped, g rises by about 50 mV, and held follows it up through the Miller capacitor. The replica alone
   leaves the drop in place, and its diode keeps the fast sinks near 0.55 V for tens of ns after the tail is
   off. Switching vcas with tg is the closest so far, but the fold nodes still reach 20 mV while the fast sinks
   run, and in slow mode held is still rising 0.4 mV per 100 ns above det at 1.5 us.

Gated mean below the one level
   The first stage integrates det - held for as long as data is high, and data falls about 7 ns after det starts
   to fall, so every falling edge counts against held. In the block run at 80 mV (run blk/u3_0.08) held settles
   near 86 % of the one level through the 1010 preamble in fast mode and 95 % after 2.5 us of PRBS in slow mode.

held above the one level at the weakest levels
   In acquire at -19.5 dBm at tt (run acq195_c1) the 0 dB setting gives a 9.2 mV det step, and held ends fast
   mode near 16 mV and stays at 15.3 to 17 mV, about 1.7 times the one level, so mid lies at 85 % of it. All 40
   bits still decode there, but the block run of the same step with a modelled det settles at 96 to 106 %, so
   the chain adds an error that the block does not have (det's ripple at the weakest level and the data
   slicer's offset are the suspects). This is not yet found.

held still rising in the offset bench
   In two mismatch samples of the offset bench at tt (run offset_c1) held lies 2 to 10 mV above det 0.5 us into
   the burst and keeps rising by 3 to 4 mV per microsecond with data high, to 10.4 and 22.1 mV above det at
   3.1 us, so mid is not settled and the row gives no figure. Before the charger change held was 24 to 75 mV above
   det there. The slow loop's error with data high is under 2 mV in ota_loop, so a charge into held that the slow
   charger cannot take back (leakage through the fast charger's drain switch, or the attack charger) is the
   suspect. This is not yet found.
