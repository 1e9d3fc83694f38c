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
   At L = 0.5 um the native nfet_03v3_nvt conducts 1 uA at about -0.2 V of Vgs, so the follower and diode stack
   put zb well below the plan. L = 0.9 um brings the stack near 0 V at tt.

Square-law detection at small swings
   The follower recovers the rect peak less a log loss of M*UT times the logarithm of the peak factor and of the
   charge-to-idle current ratio, 60 to 200 mV in the first cut, so a 100 mV input gave a 12.6 mV step. The
   rectifier's conversion gain was raised and the idle sink times R was cut well under the smallest step.

Idle sink against ripple
   A 2 uA idle sink into 20 kohm (40 mV) exceeded the 28 mV step at the lower threshold, so the constant-current
   droop set the ripple (0.445 of the step). The sink was reduced so that the RC droop over the off-time sets it.

zb following the native threshold
   With a fixed idle current into the rectifier load, rep moved from 0.21 V to 0.52 V over the corners. The
   rectifier's idle bias now sets rep near the planned level (see the datasheet for the figures per corner).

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

Chain
-----

Hold overshoot before the mid filter
   Without the bleed and the mid capacitor in ook_core, held rose to twice the step during fast mode and mid sat
   above the one level, so the first ones of the segment were lost (36 of 40 bits at tt). With the hold cell's
   own bleed and the mid capacitor placed, prbs48 decodes 40 of 40 bits at tt.
