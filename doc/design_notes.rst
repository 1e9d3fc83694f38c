Design notes
============

Each entry is a failure met while designing, with its cause and the fix. All of them were found on the schematic.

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
