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

Follower slew on the output's turn-on half
   With M12 and M13 at W = 640 um behind a follower on 300 uA, det_law flattened near 280 mV above a 0.25 V
   swing at tt (commit 60da28c), because the follower's sink could not pull the 1 pF output gate down through
   C3 on the half-wave that turns the PMOS output on. The sink was raised to 600 uA (commit 4c2e068), then set
   at 450 uA (below).

Follower headroom at ss_cold
   A standard-Vt follower at 600 uA sat with its source at 85 mV at ss_cold, so its sink ran in triode, and the
   det_law step at a 0.1 V swing fell from 120 to 46 mV (commit 4c2e068). The follower M28 is an nfet_01v8_lvt
   at W = 120 um, and its sink M29 runs at 450 uA. A wider follower (W = 240 um) loaded dp and lost a quarter to a
   third of the step at every swing (det_law at tt and ss_cold on the schematic of commit 0869c31 with that change alone,
   not committed).
   The sink now runs at 900 uA (Slow fall after strong bursts with the wide drivers, below).

Slow settling of go with a large gate coupling
   With C3 at 48 x 48 um and R9 at L = 40 um, det rose from 41 to 47 mV over 0.5 us after a carrier of 40 mV
   differential peak started at tt, while the first-cut rectifier settled within 0.1 us (hand-written block deck of
   the det_law fixture, not committed, on the schematic of commit 058c22e with R9 at L = 40 um). The wide output
   gate's charge is not linear in its voltage, so the carrier shifts the mean of go, and go returns to vgb only with
   R9 (C3 + Cgs). R9 is now 10 um long, and det settles to within 0.2 mV in 0.2 us in the same deck.

Bias loop loaded by the gate-bias branch of go
   With R9 at L = 10 um, go's 5 pF or so hung on vgb below a few MHz, and rect_loop_pm at ff_hot fell to 35 deg
   (53 deg with R9 at L = 40 um, on the schematic of commit 058c22e with that change alone, not committed). M11 now
   carries half of the output's idle current (W = 320 um), which lowers vgb's impedance fourfold, and the lead
   zero's R17 is 24 um long. rect_loop_pm is then 90.4, 93.9 and 79.9 deg at tt, ss_cold and ff_hot (commit
   f3c5949).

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

Model against the resized rectifier
   With M12 and M13 at W = 640 um behind the follower and C3, the model fitted to the first-cut rectifier missed
   model_step at ss_cold and ff_hot (1.293 and 1.723 dB in the CI of f3d72ae). ``signoff sim`` of the model bench
   on commit 294247c gave the same figures, and the law's own fit over the swing sweep left 1.28 and 1.55 dB, so
   its form could not follow the new rectifier. At ss_cold the model was 1.0 dB low at -20 dBm and 1.2 to 1.3 dB
   high at -38 and -18 dBm, the weakest amplitudes at the pins (19 to 25 mV). At ff_hot it was 1.2 to 1.7 dB low
   from -28 to -42 dBm (83 to 139 mV at the pins). Hand-written probe decks of the same sweep with the inner nodes
   saved (not committed) showed where the old model parted from the circuit:

   - rect is no longer an instantaneous function of the input. The rect pin with the main detector on it is
     2.45 kohm with 0.37 pF at ss_cold and 2.03 kohm with 0.45 pF at ff_hot at 480 MHz, a pole near 175 MHz. rect
     swings both ways about rect_idle, with crest and trough +66.9 and -41.0 mV at 15 mV at the pins at ss_cold,
     where it lags go by about 70 degrees. At the top it slews between the driver's current and the sink, with a
     floor 260 mV under rect_idle (595 mV) at ss_cold. The old law gave the detector a half-wave pulse.
   - The drivers in weak inversion make the crest exceed the trough by 1.5 to 1.7 times at small swings, and turn
     linear above about 100 mV of gate swing.
   - go follows the pins 1.01 to 1.12 times up to 100 mV, and the follower slews the turn-on half at the top at
     ss_cold (go -188 mV against +251 mV at 309 mV at the pins). go's mean moves by -3.0 to +7.3 mV with the
     carrier and returns through R9 (C3 + Cgs) over tens of ns, so the transistors' step overshoots in the first
     dwells after rest (at 20 mV at ss_cold it reaches 14.1 mV 30 to 50 ns in and droops to 13.6 mV by 80 ns).
     The model has no such path.
   - The stack's I-V leaves the exponential law that the model's follower had. At ff_hot it is close to a
     3.7 kohm resistor above 20 uA.
   - The detector's conversion at 480 MHz exceeds what its DC I-V gives. The transistors' pkdet driven by the
     transistors' own rect waveform gave the chain's steps within 0.3 dB from 23 mV at the pins up (1.3 and 1.9 dB
     high at the two weakest amplitudes at ff_hot), while the model's detector with the DC stack law gave 1.2 to
     2.4 dB less at ff_hot and 2.9 to 4.0 dB less at ss_cold. A 100 mV sine on rect at ss_cold raised the
     transistors' det by 11.6 mV at 480 MHz and 2.9 mV at 10 MHz, against 4.9 and 2.7 mV for the model.
     Gate-source, stack-node and diode capacitances of up to 300 fF in the model, or storage split into hold, filt
     and out, moved its conversion by less than 1 dB, so the cause inside pkdet was not found.

   The model now has rect as a node with the measured load, an EKV stack fitted to the whole I-V, and the stack's
   slope factor fitted at the carrier against both detectors on a sine at rect (Detector model, below). On commit
   c238ac8 that gives 0.513, 1.458 and 1.127 dB at tt, ss_cold and ff_hot, so ss_cold and ff_hot still miss.
   Uncommitted cuts of the bench gave 1.23 and 1.57 dB at ss_cold and ff_hot with the rect node and the old
   exponential follower, 3.07 and 1.29 dB with the EKV stack from the DC I-V alone, and 2.00 and 1.27 dB with
   i_spec added to the law fit, which stayed near its start. Fitting i_spec and n_stack together at the carrier
   gave 1.59 and 1.12 dB but moved the model's zero level to 115 mV against 63 mV at ss_cold. Holding that fit to
   the DC drop at 10 uA (commit 4788224) gave 0.559, 1.569 and 1.284 dB, with i_spec driven to 1.8e8 uA at ff_hot
   (a pure resistor), so only n_stack is fitted now. model_step stays open (``signoff/pending``).

Output DIBL at ff_hot and the 0 dB setting
   Run over 220 bits after the step, agcstep showed that the code was never final at ff_hot: it reached 2 after
   10 bits, left it at 166 bits and came back at 172 (``signoff sim signoff/ook.toml agcstep --corner ff_hot`` on
   commit 86a4397, extracted core). -8 dBm in the 0 dB setting gave held 37.4 mV above zb from 2.0 to 2.9 us and
   29.4 mV from 4 to 5 us, against a lower tap of 32.6 mV, so below persisted and the gain stepped up. With the
   gain forced to 0 dB, a -8 dBm carrier gave a det step of 0.95 of the lower tap at ff_hot and 2.02 at tt, while
   the stage-2 output was only 1.1 dB smaller at ff_hot (hand-written probe deck on ook_afe, extracted core, not
   committed), so the loss was in the rectifier. At rest the outputs M12 and M13 at L = 0.15 um had a gm/gds of
   5.4 at ff_hot and 8.0 at tt, because at 1.98 V about 1.7 V lies across them, and their own output conductance
   was 70 % of the rect node's, which set the conversion. The gate-bias diode M11, at 0.26 V of drain, carried
   3.3 uA at ff_hot against the 104 uA that its width asks, so vgb was a high-impedance node there (operating
   points of the schematic at rest). At L = 0.25 um for M11, M12 and M13 the outputs' gds falls from 0.36 to
   0.07 mS at tt and from 0.52 to 0.06 mS at ff_hot, R10 sets the rect load, and M11 carries about 40 % of the
   outputs' current at every corner. With the changes below, -8 dBm in the 0 dB setting gives a det step of 2.42
   to 6.01 times the lower tap over the twelve crossings of 1.62 and 1.98 V, 0 and 70 C and tt, ss and ff devices
   (typical passives), and 2.53, 3.10 and 3.47 times at ff_hot, tt and ss_cold, and held lies at least 75.8 mV
   above zb from 0.7 to 1.1 us after its acquisition (the same probe deck on commit b72675d, ``doc/records.rst``, The 0 dB
   setting at ff_hot). agcstep then settles in 11, 17 and 11 bits at tt, ss_cold and ff_hot.

   The longer outputs raise the conversion at every corner: the -48 dBm step in prbs48 is 111.8, 88.4 and
   99.2 mV at tt, ss_cold and ff_hot against 75.7, 70.5 and 39.4 mV before (commit b72675d, extracted core). Four
   more changes follow from that, each found by the benches on the extracted core in scratch checkouts that were
   not committed:

   - the bias loop's gain rose with rect_idle's impedance, and rect_loop_pm fell to 44.2 deg at ff, 1.98 V, 70 C
     with high passives. R17 at 12 um brings the lowest margin over the corners and crossings to 73.3 deg.
   - the larger step left held 6.1, 5.8 and 6.2 % under det's one level at the end of fast mode at tt (hold
     bench), outside the 4 % of the own rows (Fast mode against the larger step, below).
   - prbs48 at ss_cold decoded 38 of 40 bits. In long runs of ones det rose to 87 to 91 mV against 79 to 81 mV in
     the preamble that fast mode acquires on, so mid lay at 31 to 37 % of the step, and the first zero after the
     run of seven ones was read as a one. The likely cause is go's mean, which the longer outputs' gate charge
     moves further with the carrier and which returns to vgb through R9. R9 at 6 um instead of 10 um gives 40
     of 40.
   - ripple_lo at ff_hot rose from 0.238 to between 0.255 and 0.258. C2 of pkdet at 10 by 10 um brings it to
     0.2278, with fall_hi40 at ss_cold 11.22 ns against 9.78 ns before; 10.6 by 10.6 um gave 0.2126 and
     11.70 ns.

   A faster rect node was tried first for the hold and the fall: outputs of 320 um with R10 and R13 at 15 um gave
   a hold error of -4.5 % at tt with the first fast stage, and a ripple of 0.40 at ff_hot, and 0.327 with R10 at
   40 um. With 640 um outputs and R10 at 20, 30 and 40 um the ripple was 0.272, 0.252 and 0.2345 and the hold
   error at tt -3.26, -4.01 and -4.55 % (fast stage 1.25 times wider). The ripple at the weakest level follows the rect node's capacitance more
   than its resistance, so the rect node keeps its width and the filter after the follower takes the ripple.

   The change costs matching in millivolts. ``make record-det-budget`` on commit b72675d gives a sigma of det
   against the replica of 4.61 mV at the lower tap at tt on the schematic, against 2.64 mV on bd3cc3b and the
   3 mV of the budget, with M12 and M13 at 2.9 to 3.0 mV each instead of 1.49 to 1.66 mV: with R10 rather than
   the outputs' own conductance as the rect load, the same threshold step of a driver moves rect further. The
   -48 dBm step grew more, so the sigma fell from 3.5 to 3.2 % of it, but the lower tap and the data floor are
   fixed in millivolts. Halving the drivers' share would take four times their gate area on go, which C3 couples
   from the follower and which sets the conversion at 480 MHz; that was not tried, and det_sigma stands in
   ``signoff/pending``.

Hold OTA, zero-level buffer and slicer
--------------------------------------

Hold modes
   No circuitry was removed from ota_hold in this pass. Each mode that remains, and what it is for:

   .. list-table::
      :header-rows: 1

      * - Mode
        - Set by
        - What runs
        - Purpose
      * - clear
        - clr
        - held and mid preset to zb, g parked on a 0.5 uA diode, attack charger off
        - starts every acquisition from the zero level with the chargers near the weakest level's current
      * - fast
        - fast
        - 63 uA tail, about 40 uA fold sinks, fast charger M28 and the bleed to zb
        - raises the held pole so that held reaches the one level within the 10 clocks of fast mode
      * - fade
        - tg, fon and bleed after fast falls
        - the fast tail and vcas first, then the fold sinks, then the fast charger and the bleed together
        - limits the step of g when the fast currents stop
      * - slow
        - neither clr nor fast, once bleed has fallen
        - tail near 10 nA, slow charger M26 carrying the divider's leak; pair on the fold and g on o throughout
        - tracks the one level over the data pattern
      * - held input
        - gate low in slow mode
        - M11 takes held through M116 in place of det through M115
        - stops the slow first stage's integration through zeros with no switch on the fold, o or g
      * - frozen
        - gate low in fast mode and the fade, or clr
        - pair dumped into a node held at the fold level, g cut off the fold output
        - holds g, and so the charger current, through zeros
      * - attack
        - det about 250 mV above held
        - M37 from the M31 and M32 pair
        - catches a level that rises faster than the slow loop

held drooping in slow mode after the step to -8 dBm
   At ff_hot held less zb fell from 78.4 mV 1 to 2 us after the -48 to -8 dBm step to 32.1 mV 9 to 10 us after it,
   under tap_lo (32.6 mV), and the code left 2 at 430 bits (make record-agc-hold on the design of e536ff0,
   extracted core). The runs below forced the 0 dB setting with -8 dBm prbs7 through ook_afe and the fixture's clr
   and fast sequence, in a hand-written deck that was not committed, on the extracted core unless named otherwise.
   In slow mode the first stage (about 6.6 nA tail, 13 nA fold sinks) was frozen in zeros by dumping the pair and
   cutting g off o. The drawn ota_hold had en's spine track beside f1 (4.0 fF) and enb's beside f2 (7.7 fF), so
   every data edge drove f1 and f2 about 0.1 V apart. At nA the fold nodes relax over hundreds of ns into o, and g
   took about 7 mV from o each time it was cut off, against the few hundred aC that the stage delivers in a bit.
   On the schematic core held stayed at 67.5 mV at ff_hot and 99 mV at tt over 4 us.

   Three changes were tried, each run for 10 us at tt, ss_cold and ff_hot:

   #. The spine tracks reordered, logic nets apart from the fold and output nets. en and enb then coupled 0.6 fF
      to each fold node, with 1.3 to 1.7 fF left unequal, and held rose past det's one level at every corner
      (112 mV at ff_hot, 136 mV at tt and 139 mV at ss_cold after 9 us, against det's peak of 92 to 107 mV).
   #. In slow mode the pair kept to the fold and g to o, and an NMOS shorted f1 to f2 in zeros. The schematic core
      held steady. Drawn, with the short's gate 0.74 fF from f2 and 1.55 fF from o, held still rose about
      1.3 mV/us, and with the short mirrored between M12 and M13 (1.9 and 3.4 fF from its gate to f1 and f2) it
      ran to 112 mV at tt. A short that opens while one fold node is kicked keeps the kick as a difference.
   #. The gating moved to the input. In slow mode M11's gate dg takes det through M115 while data is one and held
      through M116 in zeros, and the fold, o and g see no switch at the data rate. The charge that dg exchanges
      goes to det and held, where the loop's charger absorbs it. Drawn first with slow drivers spread over the
      cell (37 to 43 fF on each select), dg floated 40 to 110 mV under held for 10 ns at every edge, and held fell to
      50 mV at tt. The select logic now sits in two rows beside the pair, and its drivers fall fast and rise
      through L = 0.5 um pull-ups, so each switch opens about 0.1 ns before the other closes.

   Without the en and enb kicks on the fold, fast mode landed held 7.6 % under det's one level at -48 dBm at tt,
   so the fast tail, the fast fold sinks and the dump sink are 1.75 times wider (63 uA tail). 1.5 and 2 times left
   tt under -4 % or ff_hot and ss_cold over +4 % (``doc/records.rst``, Fast tail after the slow-mode input
   switches).

   On commit a0faadd the code stays at 2 for the 800 bits after the step and settles in 12, 19 and 11 bits at tt,
   ss_cold and ff_hot, and at tt_hot_hv, ss_hot_lv and ff_hot_lv (make record-agc-hold and make
   crossings-agc-hold, extracted core; seven other crossings were stopped before they ended). held less zb ends at 73.3, 75.3 and 56.9 mV against tap_lo's 35.2, 37.2
   and 32.6 mV. held still falls by about 0.7 mV per us at ss_cold at 20 us, and it settles well under det's
   one level (prbs48 in the sign-off run of a0faadd puts mid at 34.8 to 38.8 % of the step at tt, 41.8 to 45.8 %
   on 50ca7d1), an offset that
   listed rows carry (hold_acquisition, offset). The dump and the g switch stay for fast mode, the fade and clr,
   where tens of uA settle the fold within ns. The model's hold already integrates only while data is one, so
   its parameters are unchanged.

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

Fast mode against the larger step
   With the outputs at L = 0.25 um the -48 dBm step at tt grew from 71 to 108 mV in the hold bench, and held
   ended fast mode 6.1 % under det's one level (-2.7 % before). held follows the same path in millivolts as with
   the smaller step, so the fast loop does not scale with the level, and det also rises about 1 ns later. The fast
   tail M9 (24 to 36 uA) and the fast fold sinks M18 and M19 (about 15 to 23 uA) were made 1.5 times wider, which
   gave -3.69, -3.27 and -3.14 % at tt, -5.45, -7.22 and -9.49 % at ss_cold and +2.66, +4.01 and +7.07 % at ff_hot
   at the three levels of the hold rows (hold bench on commit b72675d, extracted core). 1.25 times gave -1.6 to
   -4.6 % at tt over the rect variants above. hold_kick_m48 at tt rose from 10.9 to 13.9 % of the step. The
   slow-mode input switches of a0faadd took 1.75 times more again (held drooping in slow mode, above).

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

   The Cw* of rect.sch and pkdet.sch now hold the extracted wiring of the drawn core, rounded to the femtofarad
   (the table of Floorplan of the detector; for pkdet the main detector's hold, filt, stack and det nets), in
   place of the first 5 to 100 fF guesses: go 89 fF (was 5), vgb 123 fF (was 10), dpf 52 fF, rzs 66 fF, and new
   loads on gp, gn, tailp, tailn, rect (137 fF) and rect_idle (146 fF). layout/block_netlist.tcl leaves the Cw*
   out of the LVS netlist, so the layout and the extracted chain do not change. On the schematic (``signoff sim
   signoff/ook.toml BENCH --corner tt,ss_cold,ff_hot``, run with the new loads before they were committed) rect_loop_pm
   became 86.9, 90.2 and 77.8 deg at tt, ss_cold and ff_hot (79.8 deg or more in the CI of d6937a6), agc_loop_pm at
   least 79.2, 78.8 and 81.3 deg, model_m_diode 1.58, 1.81 and 1.27, and model_step 0.713, 4.609 and 1.298 dB
   (0.444, 5.131 and 1.118 dB in the CI of d6937a6), so model_step stays open at ss_cold and ff_hot.

held locked above the one level
   With the first stage gated by data, held could sit above twice det's one level with data low on every one, so
   the hold never fell. agc_ctrl now synchronises data, and when it stays low for 10 clocks (250 ns, against the
   code's longest run of six zeros) in tracking, it reruns clear and fast at the same gain (data is sampled on
   both clock edges, see Lone ones missed by the data synchroniser). The release re-arms
   only after data has been high, so silence cannot restart the sequence and below can still persist.

Lone ones missed by the data synchroniser
   In agcstep at tt on commit ae387ed (extracted core, the 0 dB setting at -8 dBm) held was cleared 64 bits after
   the step in the middle of the segment, mid fell to zb, and one zero decoded as a one (39 of 40). The release
   had fired although no run of zeros was longer than four bits. The bench's clock rises 7 ns into each bit, and
   a lone one's data pulse ran from about 8 ns into its bit to under 7 ns into the next, so no rising edge saw
   it, and two such misses turned 0000 1 0 1 000 into ten low clocks. agc_ctrl now also samples data on the
   falling edge through its own two flops, and a clock counts as low only when neither edge saw data high, so a
   pulse longer than half a clock is always seen. The controller's bench models the same rule and has a case of
   two 20 ns ones between rising edges inside a run of zeros, which the earlier controller fails with three
   faults.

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
   -27 mV, so it was not kept. With both doubled (Fast loop too slow to land, below) ota_loop gives 0.55 to
   1.83 mV at -48 dBm and 1.18 to 2.51 mV at T_lo, the most at ss_cold.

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

   With the longer rectifier outputs of b72675d, drop_step_up at ff_hot is 160 bits again, against 128 (105 and
   107 at tt and ss_cold; make record-drop on commit b72675d, extracted core). -8 dBm now lies over the 0 dB
   setting's lower tap at ff_hot, so below is clear before the drop and the data-low release reruns clear and
   fast after it. When fast mode starts, det kicks about 8 mV up and held about 17 mV down, data goes high for
   15 ns, and the fast charger lifts held to about 35 mV above zb, over the 32.6 mV lower tap, so below falls and
   its timer restarts. The 75 bits of bd3cc3b came from below already asserted before the drop, because -8 dBm
   lay under the lower tap there. Not yet mended; the kick is that of hold_kick_m48, and the row stands in
   ``signoff/pending``.

Data decided on the slicer's offset with no carrier
   With no carrier det and mid both sit at the zero level, so data followed the data slicer's offset. In prbs48
   at tt it was high for 130 ns before the carrier (commit aebc032), and two runs of data started between 100 and
   200 ns. A threshold floor now keeps data low there (Budgets, Threshold floor), and prbs48 gives idle_edges = 0
   at every corner (doc/records.rst, Hold settling and data without a carrier).

Idle window from the start of prbs48
   The first count of data before the carrier ran from 20 ns and found one run at tt even with the floor, because
   the bench starts from an operating point with held near 0.9 V and zb still settling until about 85 ns, when
   det lies 20 mV above zb. The window now starts at 100 ns.

Hold bench at the schematic's lower releases
   The hold bench first ran the 20 dB and 0 dB settings at -34 and -12.2 dBm, the lower releases found on the
   schematic and by the hunt bench of 44fdb0d. On the extracted core they gave det steps of 16.1 and 17.9 mV at tt,
   half the lower tap. The rows now use -30 dBm (35.8 mV) and -8.8 dBm (35.5 mV).

Offset bench with a 2 us burst
   Ending the burst at 2.2 us to keep the bench's length with the idle watch added failed in both samples that
   ran at tt (run sim_offset3, commit 56931fa, a third was stopped to keep the run on two cores). In one, det's
   own one level was still moving by 0.14 of the step per divider time constant at 1.9 to 2.2 us, and in the
   other mid was. The burst ends at 3.2 us again, and the bench runs to 4.75 us.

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

Threshold floor
   Before a carrier, and after clr with no carrier, det and mid both sit at the zero level, so the data slicer
   decided on its own offset. In prbs48 at tt (extracted core, commit aebc032) data was high for 130 ns before
   the carrier. data is now asserted only while det lies above both mid and a floor, which a second slicer
   (xsf in ook_afe) compares with det and a kit and2 cell combines with the data slicer's output. The floor is
   0.18 of the lower tap above zb, from a 285 kohm and 63 kohm divider between tap_lo and zb, which is 6.4 mV at
   tt and follows iref and the poly sheet resistance as the taps do. The divider draws 1 % of the ladder current
   from tap_lo. The floor slicer takes about 5 uA through a 230 kohm res_high_po from vdd, because the bias cell
   has no spare slicer output, and the chain's supply current rises by 44 uA (3.717 mA against 3.673 mA in
   prbs48 at tt, signoff sim on commits 56931fa and aebc032, extracted core).

   The floor is sized from the offset that the limit admits, 0.1666 of the -48 dBm step, or 6.5 mV of the 39.2 mV
   step at tt on the extracted core (prbs48 in the clean-clone CI of c163ef9). A larger floor would hold data low
   over more of the mismatch spread (det less zb at rest has a sigma of 7.8 mV in the chain), but it must stay well
   under the weakest step. At -54 dBm the step is 11.1 mV at tt, so the floor sets the threshold there at 58 % of
   the step instead of mid's 50 %, which leaves 4.7 mV of margin to the one level instead of 5.6 mV, and prbs54
   still decodes 40 of 40 bits at tt (signoff sim signoff/ook.toml prbs54 --corner tt on commits 5e0f57e and
   9292a34, extracted core). At -48 dBm the floor lies at 27 % of the 23.9 mV step at ff_hot (prbs48 on 9292a34),
   under mid, so it does not act there. The floor does not keep data low in a sample whose own det offset exceeds
   it. Shortly after a burst held still lies near the one level, so mid stays near half the step and data stays
   low, which the offset bench counts as idle_edges over 1 us after its burst. Once mid has settled on zb in a
   longer silence, the floor alone decides, and a sample whose det offset exceeds it can hold data high.

Detector offset budget
   ``make record-det-budget`` runs the det_law fixture at tt on the rect and pkdet schematics, shifts every
   MOSFET of rect and of both detectors by its own threshold sigma from the kit's mismatch model (the
   coefficient over the square root of W L), one device a run, and reads det - rep at rest, at the -48 dBm swing
   at the rect pins (72.5 to 72.9 mV, from the 40 dB setting's gain at 480 MHz into the rectifier) and at the swing
   whose step puts det 35.5 mV above rep, where held sits at the lower tap. The total is the root sum of squares
   of each column, and ``build/records/det_budget.txt`` holds the table. Both runs below are ``signoff sim
   records/records.toml det_budget --corner tt`` on the schematic, before on commit 48edf8b and after on commit
   f3c5949. The 5.9 mV of the earlier block runs (Offset budget, above) is the -48 dBm column of the first run,
   and the column at rest is larger.

   .. list-table:: change of det - rep for one sigma of each device, mV (rest, -48 dBm, lower tap)
      :header-rows: 1

      * - Device
        - Before: W/L (um)
        - Before
        - After: W/L (um)
        - After
      * - output M12
        - 40/0.15
        - +5.30, +3.91, +5.40
        - 640/0.15
        - +1.53, +1.30, +1.64
      * - idle copy M13
        - 40/0.15
        - -5.14, -3.97, -5.42
        - 640/0.15
        - -1.52, -1.30, -1.65
      * - sink M24
        - 20/1
        - +0.96, +0.59, +0.91
        - 40/2
        - +0.39, +0.27, +0.38
      * - sink M25
        - 20/1
        - -0.95, -0.72, -0.99
        - 40/2
        - -0.39, -0.33, -0.42
      * - diode load M26
        - 8/0.5
        - +0.01, +0.36, +0.09
        - 12/0.5
        - +0.00, +0.26, +0.05
      * - mirror input M1 of rect
        - 2/1
        - 0.00, +0.41, +0.56
        - 2/1
        - 0.00, +0.48, +0.53
      * - follower M3, main and replica
        - 120/0.15
        - -0.55, -0.67, -0.62 and +0.55 each
        - 120/0.15
        - -0.55, -0.68, -0.62 and +0.55 each
      * - stacked diode M4, main and replica
        - 60/0.9
        - -0.15, -0.32, -0.23 and +0.15 each
        - 60/0.9
        - -0.15, -0.33, -0.24 and +0.15 each
      * - the other devices, root sum of squares
        -
        - 0.16, 1.15, 0.25
        -
        - 0.16, 0.79, 0.38
      * - total sigma
        -
        - 7.55, 5.87, 7.84
        -
        - 2.37, 2.32, 2.63

   The other devices move det - rep only with the carrier on. They set the idle point of both outputs alike, so
   they change the step rather than the zero level. The step at the -48 dBm swing is 89.5 mV before and 90.7 mV
   after.

   The offset row holds the mean plus 3 sigma of mid's error under 0.1666 of the -48 dBm step. mid is half of
   held, so the detector's sigma counts half there, and at zero mean the detector alone needs a step of
   3 (sigma / 2) / 0.1666, which is 9.0 sigma. The 5.9 mV of the earlier runs needs 53 mV, and the 7.55 mV at rest
   of the first run needs 68 mV (71 mV at the lower tap). The new rectifier's 2.63 mV needs 23.7 mV. These steps
   count the detector alone, and ota_hold, ota_buf, the data slicer and the divider add to the sigma at mid.

Attempts at the detector's sigma
   Every figure is from ``signoff sim records/records.toml det_budget --corner tt`` (sigma at rest, at the -48 dBm
   swing and at the lower tap, and the step at the -48 dBm swing) and from ``signoff sim signoff/ook.toml det_law``
   and ``rect_loop``, all on the schematic of the commit named. The first cut gives 7.55, 5.87 and 7.84 mV and an
   89.5 mV step (commit 48edf8b).

   1. An nfet_01v8 follower M28 on 200 uA from dp drives C3 (20 x 20 um), so that M12 and M13 can be four times
      wider (W = 160 um), with M11 scaled to keep its eighth (commit 82d04e2): 4.28, 3.67 and 4.55 mV, with a
      97.0 mV step. rect_loop_pm 104.8 deg at tt. Missed.
   2. A full-wave output, with a second follower from dn driving a second output device M32 and its idle copy
      M33 (commit f8b1db9): 3.21, 3.47 and 3.70 mV, with an 87.6 mV step. The law is weaker at small swings
      (2.5 against 3.4 mV at 10 mV at tt), because the follower takes rect's peak, and each peak comes from one
      output device at half the idle current. Missed.
   3. One half-wave again, M12 and M13 at W = 640 um, C3 at 40 x 40 um, the follower at W = 40 um on 300 uA, and
      the sinks M24 and M25 at W = 40, L = 2 um (commit 60da28c): 2.38, 2.46 and 2.72 mV, with a 92.8 mV step.
      det_law flattened at 280 mV from a 0.25 V swing at tt, against 447 mV at 0.5 V before (Follower slew on the
      output's turn-on half).
   4. The follower's sink at 600 uA (commit 4c2e068): 2.38, 2.48 and 2.66 mV, with a 95.8 mV step, and the law
      reaches 464 mV at tt, but at ss_cold the step at a 0.1 V swing was 46 against 120 mV (Follower headroom at
      ss_cold).
   5. An lvt follower at W = 120 um, C3 at 48 x 48 um, R9 at L = 10 um and the diode loads M26 and M27 at
      W = 12 um (commit 058c22e): 2.38, 2.30 and 2.62 mV, with a 91.7 mV step, but rect_loop_pm at ff_hot fell
      to 34.9 deg (Bias loop loaded by the gate-bias branch of go).
   6. M11 at W = 320 um and R17 at L = 24 um (commit 0869c31), and the follower's sink at 450 uA (commit f3c5949,
      the present rectifier): 2.37, 2.32 and 2.63 mV, with a 90.7 mV step. rect_loop_pm is 90.4, 93.9 and
      79.9 deg at tt, ss_cold and ff_hot.

   Attempts 3 to 5 met the sigma but broke a figure that had to be kept, so six attempts were run in all. The
   present rectifier keeps det_law's shape only roughly. Its step lies 10 % under the first cut's at a 10 mV swing
   and 11 % over it at 0.5 V at tt, 4 to 22 % under it from 10 to 100 mV at ss_cold (21.2 against 27.2 mV at
   30 mV), and 17 to 22 % under it up to 50 mV at ff_hot (det_law on commit f3c5949 against commit 48edf8b). The
   lower tap therefore lies about 0.4 dB higher in input at tt. The follower adds 0.54 mA of idle current at tt
   (1.38 against 0.85 mA in det_law with its four bias sources). The present rectifier is drawn (commit
   6f36eec), and prbs48 on the extracted core is in ``doc/records.rst`` (Detector cluster). The offset bench has
   not been run on it.

   In the chain the present rectifier breaks rows that the first cut met. The clean-clone CI of commit f3d72ae
   (extracted core) gave fall_hi40 17.5 ns at ss_cold against 12.5 ns (8.2 and 6.5 ns at tt and ff_hot), and
   agcstep at ss_cold settled after 71 bits with 29 of 40 bits right after the step (12 and 11 bits, 40 of 40, at
   tt and ff_hot). See Slow fall after strong bursts with the wide drivers. With the follower's sink doubled
   (commit 6f7ff1c) these rows pass at every corner, and ``make record-det-budget`` gives 2.37, 2.29 and 2.61 mV
   with an 89.97 mV step. zb_ripple at ff_hot is still missed (zb moved by the gate bias at ff_hot).

Slow fall after strong bursts with the wide drivers
   With M12 at W = 640 um behind C3 (48 x 48 um) and R9 at L = 10 um, go sits under vgb after a strong burst, and
   it returns to vgb only through R9 into C3 and the drivers' gate capacitance. In a copy of the CI's hi40 deck
   at ss_cold at -34.5 dBm with go, rect, vgb and dpf saved (not committed, run by hand on the CI folder of commit
   f3d72ae), go sits 11 mV under vgb (0.861 against 0.872 V) 20 ns after a burst and recovers by only 7 mV over the
   next 100 ns, so rect falls from 0.625 to 0.579 V over that time instead of within the bit, and det stays 11 to
   32 mV above zb through the following zeros.

   The cause is the follower's sink, not the drivers' gate charge. In a copy of the hi40 deck at ss_cold at
   -34.475 dBm (0.5 dB under the trip of the ramp) with go, goi, vgb, dpf, rect, rect_idle, ctl, rep, det and zb
   saved, run by hand on the extracted core of commit 294247c (not committed), fall_ns is 17.549 ns as in the CI.
   dpf carries 0.52 V peak-to-peak in a burst, and M29 at 450 uA cannot pull C3 and the 640 um gate down that
   fast on the turn-on half, so the mean of dpf rises from 0.368 to 0.413 V. C3 lifts go 20 mV above vgb at the
   start of the burst and R9 pulls it back during the burst. When the carrier stops dpf falls back, and go lands
   28 mV under vgb (0.842 against 0.871 V). M12 then stays on, and rect starts its fall from 0.727 V instead of
   0.555 V. The same copy with edits of the extracted netlist gave the following fall_ns.

   .. list-table:: fall_ns in the hi40 copy at ss_cold (extracted core of commit 294247c, netlist edited by hand)
      :header-rows: 1

      * - Change
        - fall_ns
      * - none
        - 17.55
      * - R9 at L = 3 um
        - 13.98
      * - M29 twice as wide (900 uA)
        - 10.29
      * - M29 twice as wide, R9 at L = 40 um
        - 10.06
      * - M29 twice as wide, R9 at L = 100 um
        - 9.78

   M29 is now W = 180 um (90 x ib), drawn with 18 fingers of 10 um (commit 6f7ff1c). A longer R9 gains little more
   here and costs at tt (see zb moved by the gate bias at ff_hot, below). The wider sink adds 0.50 mA to the supply
   current in prbs48 at tt (4.77 against 4.27 mA) and 0.67 mA at ff_hot (6.34 against 5.67 mA), and it leaves
   rect_loop_pm and the detector's sigma as they were (``doc/records.rst``, Recovery after strong bursts).

zb moved by the gate bias at ff_hot
   At ff_hot M11 carries 1.9 uA while M12 and M13 carry 153 uA each at the same gate voltage (operating point of
   the rect_loop deck on the schematic). Its drain sits only 0.22 V from vdd while the outputs' drains sit 1.7 V
   away, and at L = 0.15 um that drain voltage lowers the outputs' threshold. vgb therefore has about 40 kohm there
   (1/gm of M11), against 3.4 kohm at tt and 0.86 kohm at ss_cold. At -48 dBm the mean of dpf falls about 6 mV in
   each burst, and C3 passes it to go, so go falls 5 to 6 mV. Through R9 at L = 10 um vgb follows by about 3 mV
   within a bit, goi follows vgb through R12, and rect_idle rises 3 to 5 mV, so rep and zb move with the data.
   The figures come from a copy of the prbs48 deck at ff_hot with the same nodes saved, run by hand on the
   extracted core of commit 294247c (not committed), whose zb_pp_ratio is 0.1774 as in the CI.

   .. list-table:: the prbs48 copy at ff_hot with the extracted netlist edited by hand
      :header-rows: 1

      * - Change
        - zb_pp_ratio
        - step_mv
        - correct_bits
      * - none
        - 0.1774
        - 39.91
        - 40
      * - 3 pF from vgb to vdd
        - 0.1750
        - 39.22
        - 40
      * - M29 twice as wide
        - 0.1844
        - 39.79
        - 40
      * - R9 at L = 40 um
        - 0.0702
        - 47.77
        - 40
      * - M29 twice as wide, R9 at L = 40 um
        - 0.0727
        - 48.63
        - 40
      * - M29 twice as wide, R9 at L = 100 um
        - 0.0501
        - 51.42
        - 34

   The capacitor took the carrier off vgb (1.2 against 10 mV peak-to-peak) but not the drop, which is slower than a
   carrier period. In rect_loop on the schematic it lowered the phase margin at ff_hot from 79.9 to 73.2 deg
   with 1 pF and to 63.3 deg with 3 pF. A resistor of 5.5 um of res_high_po_0p35 from vdd to vgb, with M4 three
   times wider to sink its current, lowers vgb's impedance at ff_hot but raised the loop's crossover from 9.5
   to 25 MHz at tt, where the margin fell to 25.5 deg, so the loop's compensation would have to be redone with
   it. An lvt M11 at W = 320 um took 1.5 mA at tt, and at ss_cold zb sat at 16 mV and the loop gain never
   crossed unity.

   A longer R9 keeps more of go's shift off vgb, but it also slows go's return after every burst at the other
   corners. In prbs48 at tt with M29 twice as wide and R9 at L = 40 um (the CI's deck on the extracted core of
   commit 294247c, netlist edited by hand), det stood 25 mV above zb 25 ns after the run of seven ones and 15 mV
   120 ns later, against 7.0 and 2.1 mV with R9 at L = 10 um, so the zero level rose from 2.8 to 16.6 mV of a
   75.5 mV step. R9 therefore stays at L = 10 um, and zb_ripple at ff_hot stays open. A fix must lower vgb's
   impedance at ff_hot within the bias loop's margin, for example a diode that runs at the outputs' drain
   voltage, or keep the replica's gate off the node that go's bias current reaches.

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

The output driver M12 pushes a current into rect above its idle value. It is exponential in the input below a
knee, as the weak-inversion PMOS behind its gate coupling is, and linear above it. rect is a node of its own, with
the load's resistance and capacitance and a square-law diode (M26) that takes over above swing_max, because the
load's pole lies below the carrier. With v = v(inp) - v(inn) and x = rect - rect_idle::

   d                        = gain knee [ln(1 + exp((v - offset) / knee)) - ln(1 + exp(-offset / knee))]
   r_rect c_rect d(rect)/dt = d - x (1 + x / swing_max)     for x > 0, else d - x

Each follower stack (the lvt follower with its stacked native diode) is an EKV device with slope factor n_stack
behind a series resistance r_stack, and it charges its storage node against the discharge resistor and the idle
sink::

   i_f                = i_spec ln(1 + exp((rect - v_s - v_th) / (2 n_stack UT)))^2,   v_s - det = r_stack i_f
   c_store d(det)/dt  = i_f - (det - ret) / r_dis - i_sink (1 - exp(-det / v_sink))

rep obeys the same equations with rect held at rect_idle, so the model's zero level comes from the same stack.
UT is kT/q at the simulator's temperature.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Extraction (block run of the schematic)
   * - i_spec, v_th, n, r_stack (DC)
     - pkdet with ib off and ret at vss, in swept from 0 to 1.5 V: least-squares fit of
       v(in) - v(hold) = v_th + 2 n UT ln(exp(sqrt(I / i_spec)) - 1) + r_stack I over I(vdd) from 1 uA up, linear
       in v_th, n and r_stack for each i_spec, with i_spec on a grid of 20 points a decade from 1 nA to 1 mA and a
       golden section about the best. A negative r_stack is refitted as zero, and the model takes at least 1 ohm.
   * - n_stack, v_th (carrier)
     - damped Gauss-Newton fit (6 passes) of n_stack against the transistors' det step with both detectors driven
       by a sine about rect_idle at rect, 8 crests from 0.8 times the smallest rect crest of the swing sweep to the
       largest. The model's detector is driven through a law that passes the input straight to rect. i_spec and
       r_stack stay at their DC values, and v_th is set so that the law passes the DC fit's drop at 10 uA.
   * - m_diode, m_follower
     - the same I-V: least-squares slope of ln I(vdd) against v(in) - v(hold) and v(in) - v(stack) from 3 to 30
       uA (rows model_m_diode and model_rc_ripple only)
   * - r_dis
     - v(hold) over I(vdd) in the same run, above 1 uA
   * - c_store
     - RC / r_dis, where RC is the time constant of out falling toward ret from 80 to 20 % after in drops from 1 V
       to 0 V, with ib off
   * - i_sink, v_sink
     - current into ret with ib at 10 uA and in at 0 V, ret at 0.1 V (hold near the zero level) and at 0.5 V
   * - rect_idle
     - mean of rect_idle at rest in the swing sweep
   * - r_rect, c_rect
     - rect with the main detector on it and no carrier: 1 / Re Y and Im Y / omega of the admittance Y at rect at
       480 MHz (AC run)
   * - gain, offset, knee, swing_max
     - damped Gauss-Newton fit (10 passes) of the model's det step to the transistors' over the swing sweep, 12
       amplitudes from 0.8 times the weakest level's amplitude at the pins to 1.25 times the strongest. It starts
       from twice the small-signal gain into rect (the AC gain at 480 MHz times |1 + j omega r_rect c_rect|), no
       offset, a knee of one UT and swing_max at 1 V.

The stack's log slope rises with current, because the native diode leaves weak inversion: 1.69, 2.61, 4.61 and
7.60 from 0.1 to 1, 1 to 10, 3 to 30 and 10 to 60 uA at tt (1.64, 2.08, 2.91 and 4.14 for the follower alone), and
at ff_hot the stack is close to a 3.7 kohm resistor above 20 uA. The EKV law with its series resistance follows
that curve within 1.04 mV rms at the three corners, where the exponential law with M from 3 to 30 uA gives about
0.5 mA at 0.63 V at ff_hot against 82 uA in the transistors.

The model bench (``benches/model.tcl``, bench ``model`` in ``signoff/ook.toml``) then drives the rectifier with
both detectors and the model alike, through 400 ohm a side at a 1.2 V common mode with 20 fF on det and rep, at
every level from -48 to -8 dBm in 2 dB steps and with every setting whose planned range holds it (40 dB from -48
to -36.4 dBm, 20 dB from -40.5 to -16.4 dBm, 0 dB from -20.5 dBm up). The amplitude at the pins is the level's
1.259 mV at -48 dBm times the stage gain of an AC run of both AGC stages into the rectifier at that corner. Each
amplitude is held for 80 ns in rising order, and the step is the mean of det less the mean of rep over its last
30 ns. step_err_db is the largest difference of the two steps in dB over the 25 amplitudes.

The figures below come from ``signoff sim signoff/ook.toml model --corner CORNER --out build/sim8_CORNER`` at
tt, ss_cold and ff_hot on commit c238ac8, block runs of the leaf schematics, one corner at a time on one core each
(2 min 50 s, 3 min 3 s and 2 min 58 s). The same runs on commit 9578cf9, which only tidies the bench, printed the
same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - step_err_db (model_step, at most 1)
     - 0.513
     - 1.458
     - 1.127
   * - worst level (dBm) and setting (dB)
     - -32 at 20
     - -20 at 0
     - -44 at 40
   * - largest difference over the swing sweep (dB)
     - 0.374
     - 1.133
     - 1.040
   * - largest difference of the detector fit on a sine at rect (dB)
     - 0.678
     - 0.688
     - 1.487
   * - m_diode, m_follower
     - 4.610, 2.914
     - 5.609, 3.101
     - 3.546, 2.794
   * - m_ratio (model_m_diode, at least 1.1)
     - 1.582
     - 1.809
     - 1.269
   * - stack DC fit: i_spec (uA), v_th (mV), n, r_stack (kohm)
     - 0.510, 216.4, 0.812, 1.263
     - 0.648, 332.1, 1.276, 0
     - 17.56, 165.8, 1.368, 3.669
   * - rms of the stack DC fit (mV)
     - 0.904
     - 0.493
     - 1.041
   * - n_stack and v_th (mV) at the carrier
     - 0.453, 298.5
     - 0.756, 427.8
     - 0.683, 170.6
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
     - 445.4
     - 594.9
     - 236.9
   * - r_rect (kohm), c_rect (pF)
     - 2.278, 0.343
     - 2.448, 0.369
     - 2.030, 0.450
   * - small-signal gain from the pins into rect
     - 8.29
     - 10.49
     - 5.07
   * - zero level, transistors and model (mV)
     - 60.0, 51.5
     - 63.0, 52.1
     - 53.8, 47.7
   * - gain, offset (mV), knee (mV), swing_max (mV)
     - 14.61, -17.69, 21.37, 350.8
     - 33.93, 16.22, 12.77, 58.9
     - 15.12, 40.67, 20.35, 445.6
   * - stage gain at 40, 20 and 0 dB (dB)
     - 35.21, 16.62, -5.52
     - 33.60, 15.99, -4.45
     - 34.89, 16.36, -5.72
   * - model's rect crest at the weakest amplitude (mV)
     - 72.2
     - 70.6
     - 16.3
   * - least RC for the ripple, with the diode and without (ns)
     - 1.99, 3.52
     - 1.18, 3.54
     - 0, 0
   * - model_rc_ripple, RC less the first of these (ns, at least 0)
     - 6.75
     - 9.07
     - 7.36

model_step is met at tt only. At ss_cold the worst levels are the weakest ones (-1.46 dB at -20 dBm, +1.10 and
+1.05 dB at -18 and -38 dBm), where the transistors' step carries go's overshoot after rest and barely rises from
18.9 to 25.1 mV at the pins (13.5, 13.2, 14.6 and 16.0 mV). At ff_hot the model is 0.7 to 1.1 dB low from 88 to
165 mV at the pins (-46 to -42 dBm at the 40 dB setting, -26 to -22 dBm at the 20 dB setting). The stack's slope
factor at the carrier comes out at 0.45 to 0.76, below any physical slope factor, so it stands for the conversion
at 480 MHz that the model's detector lacks, not for the devices. Because v_th is set from the DC fit's drop at 10
uA rather than at the replica's own rest current, the model's zero level sits 6 to 11 mV under the transistors'.
The law's four parameters trade against each other, so their values move between corners more than the steps they
give.

The planted fault ``tests/faults/pkdet_diode_shorted.patch`` wires the follower's source to hold. In a scratch
clone of commit 4788224 with the patch applied and ``make netlists`` run, ``signoff sim signoff/ook.toml follower``
gave m_ratio 1.000 at tt, ss_cold and ff_hot (m_diode and m_follower 2.642, 2.754 and 2.640), so model_m_diode
failed at every corner. The follower bench does not run the stack and law fits that changed after that commit.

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
than its larger gain step by 2 to 8 dB. The landing of fast mode is swept from 0.86 to 1.22 of the one level,
which holds the chain's present landing (hold bench, -2.3 to -2.7 % at tt, -12.5 to -13.8 % at ss_cold and +14.0
to +21.7 % at ff_hot).

Controller bench at the chain's landing
   With chain c3's landing moved from 0.96 to 0.86 and c4's from 1.04 to 1.22, the corners' landings, and nothing
   else changed (``make logic`` on commit bd3cc3b, not committed), c4 failed the case silence under the lower
   tap at codes 1 and 2: below was not asserted 1 us after the drop to 2 dB under the setting's lower release,
   and c3's -48 to -8 dBm step took 20.9 bits to its final code against 14.1 to 15.9 for the others. By the
   model chain's equations (worked from the bench's source, not traced in a waveform): c4's window is 29.5 dB
   wide for the 16.9 dB between the taps, so det follows the input with a slope of 0.573, and 2 dB under the
   lower release gives 0.876 of tap_lo. After the drop data stays low, the release reruns fast mode, and a
   landing of 1.22 puts held at 1.07 times tap_lo, from where the 5 us slow mode needs more than the case's
   1 us to bring it under. A landing of 1.04 gives 0.91 times tap_lo. The case's fixed 2 dB was tied to the
   landing, where the bench's other cases keep their levels the tolerance and 0.5 dB from an edge. The case now
   drops to the tolerance and 0.5 dB under the lower release (4.25 dB for c4 at 1.22, 1.9 to 2.3 dB for the
   chains at 1.04), and c3 and c4 keep the landings of 0.86 and 1.22, so the chains span the landings that the
   hold bench measures at the corners. ``make logic`` then gave failures = 0 and unknown_outputs = 0, with c3's
   strong step final after 20.9 bits, and with ``tests/faults/agc_above_armed_in_clear.patch`` applied to a copy
   of the changed bench and controller ``tclsh benches/logic.tcl`` gave failures = 734. The hold_error rows still
   hold the landing itself to 4 %.

.. list-table:: Ranges of the nine model chains
   :header-rows: 1

   * - Parameter
     - Range
     - Measured on the chain
   * - upper trip of the 40 dB setting
     - -40 to -29 dBm
     - -38.16 to -34.81 dBm from hunt and hi40 at the three corners (clean-clone CI of commit bd3cc3b,
       extracted core), -29.5 dBm from hi40 at ss_cold on the first-cut core (``signoff sim signoff/ook.toml hi40
       --corner ss_cold``, extracted core, commit e5aaca8)
   * - gain step of each stage
     - 16.5 to 21.5 dB
     - 18.97 to 20.78 dB from agc_ac at the corners (``signoff sim signoff/ook.toml agc_ac``, commit bd3cc3b,
       schematic), 16.66 dB at the ff_hot_lv crossing (``make crossings``, commit bd3cc3b), and 17.6 to 18.6 dB
       between the 40 and 20 dB upper trips from hunt (clean-clone CI of commit bd3cc3b)
   * - hunt margin (window less the larger step)
     - 2 to 8 dB
     - -4.73 and -2.81 dB for the 40/20 dB pair at tt and ss_cold and no lasting release at ff_hot from hunt
       (clean-clone CI of commit bd3cc3b, extracted core), the gap that is not claimed
   * - fast-mode time constant while data is one
     - 5 to 40 ns
     - held crossed tap_hi 61 ns into fast mode in agcstep at tt (commit 12de173), and agc_settle gave 12, 17
       and 11 bits (clean-clone CI of commit bd3cc3b, extracted core)
   * - fast-mode landing
     - 0.86 to 1.22 of the one level
     - 0.973 to 0.977 at tt, 0.862 to 0.875 at ss_cold and 1.140 to 1.217 at ff_hot (hold bench, clean-clone CI
       of commit bd3cc3b, extracted core)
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

Floorplan of the detector
-------------------------

ook_det holds the rectifier's signal path and both peak detectors in one cluster about a vertical axis, and the
rectifier's bias loop in rows at its side. The main path (rect and the detector xdet) lies on one side of the axis
and the replica path (rect_idle and xrep) is its mirror image on the other, so each sees the same wiring. Each
matched pair stands in one row across the axis with a dummy at both ends, and the shared ring bar on the axis runs
between the halves. The rectifier's follower M28, its sink M29 and C3 (48 by 48 um) have no counterpart on the
replica side, where goi is driven through C4 from vdd, so the main half reaches 71 um from the axis and the
replica half 54 um. In signal order from the block's top edge the cluster holds:

#. the inputs, which enter at the top edge beside C1 and C2, with the gate resistors R2/R3 between them on the
   axis;
#. the input pair M9/M10, with the tails M2 and M3 outside its dummies and R4 on the axis under it, and on the
   main side M28 and M29 beyond the tail M2, under C3;
#. C3 and C4 with their top edges level under the go and goi lines, R5 beyond C3 and R6 beside C4, and R9 and
   R12 between the capacitors and the axis, next to the drivers' gates;
#. the drivers M12/M13 (32 fingers of 20 um each, L = 0.25 um), whose drains meet rect and rect_idle, two short straps under
   the drivers that reach the diode loads M26/M27, the sinks M24/M25, the followers (M3 of xdet and xrep, and on
   rect_idle the bias loop's sense follower M15, opposite a dummy follower) and the ends of R10 and R13, which
   stand beyond the sinks;
#. the stacked diodes M4 and the sinks M2 of both detectors, then each detector's hold node (C1, R1, R2) and
   filter node (C2, R3).

det and rep run back along the cluster's outer sides to the top edge. The main and replica hold nodes meet only
end to end, 1.1 um apart at the sinks on the axis, and the filter nodes stand at least 34 um apart, so neither
pair runs in parallel. C5 of the bias loop stands under the cluster, and the hold, mid and zb capacitors are in
ook_passives.

The targets of the wiring capacitance are 10 fF for each of gp, gn, dp, dn, dpf, go, goi, tailp and tailn, and
25 fF for each of rect, rect_idle, det and rep. The table gives each net's capacitance in the extracted ook_core,
read by ``tclsh tools/net_caps.tcl build/extracted/ook_core.spice NET ...`` after ``make extracted`` on commit
b72675d (nets of rect are named ``xrect_NET`` there), both the whole net and the net less its lines to the other
plate of its own coupling capacitor (that fringe is in parallel with the capacitor). For goi that is every line to
vdd. On d1c5df7, with the drivers at L = 0.15 um, go read 288.1 and 88.9 fF, goi 56.4 and 19.5 fF, vgb 123.0 fF,
rect 136.6 fF and rect_idle 145.7 fF, and every other net as now. det and rep include the core's channel tracks, and the second figure
is from ook_det extracted alone on commit 6f36eec (``signoff extract build/priv/ook_det.toml ook_det``, the private
configuration of ``doc/records.rst``, Layout checks), which was not rerun.

.. list-table:: extracted wiring capacitance of the detector's signal nets, fF (commit b72675d)
   :header-rows: 1

   * - Net
     - Target
     - Whole net
     - Less the capacitor's other net
     - First-cut rectifier (commit 585d855)
   * - gp
     - 10
     - 23.8
     - 10.3 (inp)
     - 23.8
   * - gn
     - 10
     - 23.5
     - 10.0 (inn)
     - 23.5
   * - dp
     - 10
     - 20.4
     -
     - 28.5
   * - dn
     - 10
     - 8.2
     -
     - 8.6
   * - dpf
     - 10
     - 251.4
     - 52.2 (go)
     -
   * - go
     - 10
     - 298.7
     - 99.6 (dpf)
     - 31.7
   * - goi
     - 10
     - 67.5
     - 25.1 (vdd)
     - 31.4
   * - vgb
     -
     - 120.3
     -
     -
   * - tailp
     - 10
     - 14.2
     -
     - 14.4
   * - tailn
     - 10
     - 14.6
     -
     - 14.8
   * - rect
     - 25
     - 130.3
     -
     - 26.4
   * - rect_idle
     - 25
     - 139.3
     -
     - 34.5
   * - det
     - 25
     - 66.4 (21.2 in ook_det)
     -
     - 64.2 (19.3 in ook_det)
   * - rep
     - 25
     - 82.1 (18.9 in ook_det)
     -
     - 72.8 (13.7 in ook_det)

gn, dn, and det and rep within ook_det meet their targets, and gp misses by 0.3 fF and tailp and tailn by 4.2 and
4.6 fF, as with the first-cut rectifier. The rest grew with the devices. 47.5 fF of go is to vss, most of it the
bottom plate of C3, which the schematic puts on go, and 24.5 fF is to vdd. Of dpf's 52.2 fF less go, 21.5 fF is
to vdd and 16.9 fF to vss, the nets of M28's drain strips and M29's source strips, so dpf misses its target by
42 fF (31 fF before M29 was doubled). vgb is a bias line with no target, and 66.4 fF of it is to vdd and
29.2 fF to vss. rect and rect_idle carry 96.5 and 100.1 fF to vdd, the net of the source strips between their
drain strips in drivers 16 times as wide as the first cut's. The longer drivers of b72675d added about 11 fF to go
and 6 fF to goi and took about 6 fF off rect and rect_idle. dp lost its line to C3 and now runs to R5 beyond C3 and to the gate of M28
(9.8 fF to vss). The last column is the whole net in the extracted core of commit 585d855.

Layout
------

Four sub-blocks of the core are drawn by ``layout/ook_core.tcl`` from the kit's Magic generators, each as a top
cell of its own that ``make layout`` writes: the detector block (ook_det: rect, the main detector xdet and the
replica xrep), ota_buf, ota_hold, and the passives and switches of ook_core (ook_passives). The core is
assembled from the four blocks (below). In ota_buf, ota_hold and ook_passives every transistor group is a row of
generator units whose guard rings overlap on their shared bars, and every net runs on an m2 bus to its own m3
track in a spine column at the block's left edge.

ook_det follows the floorplan above. Its signal cluster is drawn as a cell of its own (det_path) with the inputs
at the bottom and placed upside down in ook_det, so that inp, inn, det and rep end as m3 pins on the block's top
edge. Each matched pair of the cluster is one row of generator units across the axis, on shared ring bars, and
every wire is a point list on a named layer at coordinates computed from the units' strips, pads and rings. The
cluster's rings carry metal on their side bars only, so gate and drain lines cross the top and bottom bars on m1,
except the rings of the loads and sinks beside the followers, whose metal is on the top bar. The rings are tied
to vss or vdd by via stacks on their bars, which meet m4 rails across the cluster, and the rails end on two m3
columns at the cluster's left edge. The lines to the bias loop (vcm, vgb, rzs, ib_rect,
ib_det and ib_rep) and the two columns leave the cluster on m2 at its left edge, where they go up to m4 and cross
the bias column to the spine. The bias loop of the rectifier (M1, M4 to M8, M11, M16 to M23, R1, R16 and R17) and
the detectors' mirror inputs M1 stand in rows of generator units on the spine at the block's left edge, as in
ota_hold, and C5 stands under the cluster. The pair rows are M9/M10, M12/M13, the followers, M4 of both
detectors (native, rings 0.6 um apart) and M2 of both detectors, each between dummies. Beside the followers each
load M26 (M27) shares a ring with its sink M24 (M25). M28 and M29 stand side by side without dummies, their rings
0.6 um apart. R2/R3 is one array of twice five 10 um stripes in series with a dummy stripe at both ends, R9 a
single 10 um stripe, and R10 and R13 two 20 um stripes in series each, whose outer stripe ends on the ring. The
rings of R9 and R12 are tied to an m2 line that runs under C3, because the top plate of C3 (m4) stands across
the height where an m4 rail would pass. R4's ring, on the axis between the tail lines, is tied to the substrate
only.

In ota_hold the strips of the units 1 um wide and less (the logic, the switches and the long stacked devices)
are too short for buses inside their rows. These units have their gate contact on top and take their strips,
and their gate beside the right ring bar, down on m1 to buses below the row. Both input pairs and the paired
mirrors stand between dummies: M31/M32, M22/M23 and M18/M19 in abba order, M33 between the two halves of M34,
and the slow sink stacks M16 M54 and M17 M55 in abba order. M10/M11 and M24/M25 have one finger each and stand
side by side. ota_hold covers 27892 um2 (ota_hold.area_um2 in sign-off).

The top cell ook_core holds the sub-blocks as instances in one row, 3 um apart with their tops aligned, in the order
ota_buf, ook_passives, ota_hold and ook_det. The ports of ota_buf, ook_passives and ota_hold and the bias ports of
ook_det sit at their blocks' left edges, so zb crosses only ota_buf and held only ook_passives. det leaves ook_det
44 um from its left edge and crosses ota_hold, and the long run is rep from ook_det back to ota_buf, which
carries a settled level. Each port track is carried straight up into a channel above the row, where a horizontal
track joins the blocks. vss runs on m1 straight from the blocks' m1 tracks and vdd on m4 with three vias at each
riser, both 2 um wide, and every other net runs on m4. The ports of ook_core are labelled on these tracks in the
order of its ``.subckt`` line. The core measures 416 by 257 um, and signoff gives ``ook_core.area_um2=1.0697e+05``
(``signoff run signoff/ook_core.toml --only drc,lvs`` on commit 6f36eec). ook_det measures 163.2 by 228.2 um
(37230 um2, its GDS bounding box, the same as ``ook_det.area_um2`` from ``signoff run build/priv/ook_det.toml
--only drc,lvs``), against 20658 um2 with the first-cut rectifier and 35451 um2 before the redraw.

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
   height beside its neighbours and carried 40 to 130 fF. The signal path was then given its own rows, a column of local
   tracks and a row of passives, and det settled at 0.152 V in the same bench, still short of the 0.170 V aim
   (5 % of the schematic). The table gives each net's total extracted capacitance, from the lines starting
   with C in the extracted ook_core, with every net on the spine and then on the local tracks.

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
   then kept inp and inn two empty slots apart and put bias tracks between det and rep. det to rep fell to
   17 fF, which was then in the detector rows, and the ripple at tt to 0.039 (commit f5009a4, which also has the
   detector capacitors below). ff_hot still missed at 0.053, with the main and replica hold and filter nodes
   coupled by 22 and 25 fF in the detector rows. In the cluster of the floorplan the two halves stand apart
   about the axis. The extracted core of commit 585d855 has no capacitance between det and rep or between the
   filter nodes, and 0.27 fF between the hold nodes.

Passive lines across the capacitor risers
   The first local column took the signal lines of the passives onto m4 at each passive's own end. Those lines
   crossed the m4 risers from the top plates of C3 and C4, and ook_det's LVS found two capacitors fewer, seven
   nets fewer and a capacitor's bottom plate on vdd. Lines from the passives then ran on m2 to the left edge of the
   passive row and went up to m4 only there, as the spine's crossings do.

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

Rectifier gain lost on the local tracks
   With the signal path in rows of its own, a column of local tracks and a row of passives, its nets still
   carried 12 to 88 fF (rect 69.8, rect_idle 88.5, goi 48.5, go 42.7 fF), and the core's -48 dBm det step was
   39.2 mV at tt against 79.2 mV on the schematic. Each group stood in its own row, every net ran to the column
   and back, and inp and inn left at the block's bottom and rose through the whole block on the spine. ook_det
   was redrawn as the cluster of the floorplan, with its inputs at the top edge. The step is 68.3 mV at tt
   (``doc/records.rst``, Detector cluster), still short of the 70 mV aim. With every wiring capacitor on gp, gn,
   go, goi, dp and dn left out of the extracted netlist (their own capacitors' plates kept), prbs48 at tt gave
   81.5 mV on commit dd04dbe, so these nets hold most of what is left.

Ring corners with metal on every bar
   The first cluster had 32 mcon.2 and 10 met1.2 errors at the corners of the rings of M24/M26 and M25/M27, which
   had contacts on their top and side bars at once. Their side bars carry no contacts now, their ring is tied
   on its top bar, and one m1 bar covers the top of each pair of rings.

Via stacks on neighbouring rings
   The native rings of M4 stand 0.6 um apart, and a via stack on each bar put m3 and m4 landings 0.1 um apart
   (met3.2, met4.2). The lines of ib_det and ib_rep went up to m4 0.6 um apart at the cluster's edge, with the
   same result. Each native ring now has one stack, on a bar away from its neighbour, and the two bias lines
   stand 1.0 um apart. The hold riser of each detector stood 0.25 um from the sink ring's stack, and it now
   rises from an inner hold strip of M4.

Gate line through a resistor ring
   With R9 and R12 moved beside the drivers, the go and goi lines ran inside the resistor rings, and the via
   from each driver's gate strap landed on the end contact of the inner dummy stripe, which is tied to vss.
   DRC passed, and LVS found go and goi on vss. The rings now end 0.6 um under the go lines. The far ends of
   R9 and R12 each leave on m2 at their own height, because a drop below the ring met the pair's dummy, and
   since R9 became one 10 um stripe the two ends no longer stand level for one m4 line across the axis.

dpf riser at the plate of C3
   dpf first rose on m3 to 0.7 um under the bottom plate of C3 and changed to m4 there, which failed capm.11
   (1.34 um from a MIM cap to unrelated m3) and capm.2b_a. The riser now stops 1.9 um short of the plate.

C5 plate vias
   Taking C5 out with the capacitor row put its top-plate via 1.2 um above the plate (capm.11, as for C1 of
   ota_hold), and the first bottom-plate via stood 1.0 um below it. C5 is drawn on its own, with 3.6 um above
   and 2.2 um below.

Detector ripple after the redraw
   C1 and C2 of pkdet were made smaller to give up the 70 fF that the first extracted hold and filter nodes
   carried (Detector too slow after extraction, above). In the cluster these nodes carry 24 and 11.5 fF, so the
   detector filters less, and ripple_lo rose to 0.1622 at tt, 0.0989 at ss_cold and 0.2618 at ff_hot against
   0.25 (``signoff sim signoff/ook.toml ripple --corner CORNER``, extracted core, commit 585d855; the CI of
   c163ef9 gave 0.078, 0.042 and 0.212). The fix belongs in the schematic, where C1 and C2 should return to about 10 and 11 um square and the
   estimates of pkdet should take the new wiring, and it is listed in ``signoff/pending``.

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
  is -80.43 dBm of available noise, a noise figure of 17.37 dB at 27 C.
- the data band, 0.1 to 20 MHz, at the data slicer's inputs (det against mid). This is 3.69 mV rms. The lower
  edge of 0.1 MHz is where the mid divider starts to follow, and the data slicer's own noise is not included.
- a -54 dBm carrier for 140 ns from the operating point, whose det step over zb is 48.7 mV.

``benches/post/noise.tcl`` turns these into a level. A 40-bit segment is free of errors with a probability of
0.999 at a bit error rate of 2.5e-5. The paper "A Wideband OOK Receiver for Wireless Capsule Endoscope"
(Section IV) takes 12 dB of SNR for 1e-3, and the Gaussian margin (step over twice the rms noise) grows from 3.09
to 4.06 between the two rates, so the required SNR is 14.36 dB. The carrier band alone then gives -66.07 dBm. The
data band gives a margin of 6.60 at -54 dBm, and the step is taken to fall with input power below it, as the
detector's square law does. With both noises added at the decision, the estimate is -55.90 dBm against the
stretch row's -54 dBm. These figures are from ``signoff sim signoff/ook.toml noise --corner tt`` on commit b72675d
(extracted core).

The first run of the bench, on commit bcc31df with the first-cut rectifier, gave -52.6 dBm, from a -54 dBm step
of 11.1 mV and 1.83 mV rms in the data band. The rectifier's drivers were then made 16 times as wide, and on
b72675d their length went from 0.15 to 0.25 um, so the step at -54 dBm grew about fourfold while the data-band
noise only doubled, and the estimate moved under the stretch row (-56.02 dBm in the clean-clone CI of bd3cc3b).

Two more ``.noise`` runs were made by hand on the bench's run deck at tt on commit bcc31df and are not part of
the bench. With mid alone as the output the data band carried 0.08 mV, so almost all of the 1.83 mV was on det. The per-device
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

   vcas is now switched by tg (M63 and M66), drawn and extracted (commit 9292a34, LVS clean). In block runs with
   det steady 40 mV above zb the lowest held after fast mode rose from 72 to 89 % of the step at tt, 73 to 91 % at
   ss_cold and 74 to 84 % at ff_hot. In the chain it moved mid in prbs48 from 35.2 to 42.2 % of the step to 43.9
   to 50.8 % at tt and from 33.1 to 44.2 % to 43.6 to 54.7 % at ss_cold (from 0.5 us after fast mode to the end of
   the segment). The move of held in the 100 ns after fast mode in the hold bench at -48 dBm went from 18.0 to
   15.1 % of the step at tt, but from 11.4 to 19.6 % at ss_cold and from 30.1 to 42.4 % at ff_hot, where held now
   rises after the tail is off instead of falling during the fade. The kick is therefore not removed.

Gated mean below the one level
   The first stage integrates det - held for as long as data is high, and data falls about 7 ns after det starts
   to fall, so every falling edge counts against held. In the block run at 80 mV (run blk/u3_0.08) held settles
   near 86 % of the one level through the 1010 preamble in fast mode and 95 % after 2.5 us of PRBS in slow mode.
   The hold bench on the extracted core (forced settings, fast mode from 225 to 475 ns in the preamble) shows
   the same in the chain: held ends fast mode 18 to 19 % under det's one level at tt and 35 to 37 % under it at
   ss_cold at every setting, while at ff_hot it lands within -3.6 to +8.3 %. With det steady and gate high the
   block lands within 2 % at 40 and 200 mV at every corner. That run integrates all the time, so it does not
   separate the gating from the speed of the fast loop, and the loop turned out to set most of the error.
   In prbs48, where the controller starts fast mode later in the preamble, held ends it near 96 % at tt.

   On commit 8783e82 (extracted core, ``signoff sim signoff/ook.toml hold`` at each corner) held ends fast mode
   15.0 to 17.8 % under the one level at tt, 29.9 to 33.7 % under it at ss_cold and 9.1 to 13.6 % under it at
   ff_hot. held is not settled when fast mode ends. At ss_cold it still rises by about 6 mV over the last
   preamble period, and on the schematic at tt it rises from 72 mV to 73 to 79 mV in the 100 ns after, against an
   86 mV step. Most of that error is the fast loop's speed (Fast loop too slow to land, below), and the gating
   leaves at most about 3 % at tt once the loop is fast enough.

Hold window timed from the rise of data (not kept)
   The first stage was opened about 3 ns after data rises and closed by a timer, so that it integrates only
   while det sits on its one level. Two current-starved stages from ib (a 3 um and a 6.5 um MIM capacitor) set
   the edges, a three-input NAND with clrb made the enable, and clr restarted the timer. These were plain
   ``signoff sim --schematic`` runs and plain ngspice runs of the same decks on commit 8783e82 with the change
   not committed. It failed for three reasons.

   * The fast loop lost most of its gain. With the fast currents unchanged and a window of 11 ns, held ended
     fast mode 60 to 64 % under the one level at tt. The fast tail, the fast fold sinks and the dump sink had to
     grow by three (36 uA tail, 18.75 uA fold sinks), and ota_pm with the window held open then fell to 65.8 deg
     at tt and 64.3 deg at ss_cold (ff_hot not run, 68.1 deg there with fold sinks 20 % wider). A Miller
     capacitor of half the size with twice the currents gave 56.8 deg at tt. The fast offset in ota_loop rose
     from 0.47 and 0.94 mV to 2.3 and 2.9 mV at ss_cold.
   * The timer spreads too far. The window must close before det starts to fall, 18.5 to 21 ns after data rises
     at tt and at ss_cold, and at ff_hot it must stay open for about 18 ns for the loop to acquire. The window
     drawn from the bias current lasted 18 ns at tt, 11 ns at ff_hot and more than 24 ns at ss_cold, where it
     never closed before data fell. A 250 um res_high_po with the 6.5 um capacitor gave 16 ns at ff_hot and at
     least 25 ns at ss_cold, the same spread.
   * With three times the fast currents held ended fast mode 4.3 to 6.1 % under the one level at tt, 13.9 %
     under it at ss_cold and 36.4 to 47.4 % under it at ff_hot, on the schematic core. The unchanged schematic
     gives -16.3 % at -48 dBm at tt, close to the extracted -15.0 %. A window stretched to 18 ns at ff_hot gave
     -11.6 %, and one cut to 16 ns at ss_cold gave -10.9 %, both with held still rising when fast mode ended
     (-48 dBm only).

   A timer also leaves the first stage frozen with gate held high, so ota_loop had to hold the timer node open.
   A gate that ends when det falls under held less a margin keeps the window long, but it never opens once held
   lies more than the margin above det, and the frozen g then keeps held there. Such a gate needs a minimum open
   time in every bit.

   That gate was tried on the schematic with the fast currents three times the first. The timer above held the
   first stage open for about 11 ns at tt, and after that a comparator of det against held (a 60 uA copy of the
   slicer's first two stages with an equal pair, about 1.5 ns) kept it open while det stayed above held. Plain
   ngspice runs of the hold deck at -48 dBm gave -3.1, -4.6 and -9.8 % at tt, ss_cold and ff_hot, against -8.8,
   -10.7 and -11.1 % with the larger currents alone. A comparator with a wider det side (12 against 10 um),
   which trips above held, closed on det's ripple and gave -24 % at ff_hot. It was not drawn. After the minimum window the comparator counts only
   the time that det spends above held, so in long runs of ones held can drift up towards det's ripple peaks,
   and a slow-mode bench (offset) must rule that out first. The schematic core also differs from the extracted
   one here. The larger currents alone give -8.8 % at tt on the schematic and -1.8 % extracted, and -11.1 % at
   ff_hot on the schematic and +21.8 % extracted.

Fast loop too slow to land
   The fast loop of the first stage had too little gain to bring held to the one level within the five ones of
   fast mode. The fast tail, the fast fold sinks and the dump sink were doubled (24 uA tail, 15 uA sinks), which
   keeps the sinks at 1.25 times half the tail, as before. On the extracted core (``signoff sim signoff/ook.toml
   hold`` at each corner, commit 596c868) held ends fast mode 2.4 to 2.7 % under the one level at tt, 13.2 to
   14.0 % under it at ss_cold and 13.3 to 20.5 % above it at ff_hot, against -15.0 to -17.8, -29.9 to -33.7 and
   -9.1 to -13.6 % before. Three times the first currents (commit aa62acd) gave -0.6 to -1.8, -8.9 to -10.6 and
   +18.6 to +24.0 %. At ff_hot held now saws by about 4 mV in every bit of fast mode. It rises while data is high
   and falls through the zeros, where the frozen g leaves the fast charger under the bleed current, and the bench
   reads it at the top of the tooth. The larger the fast currents, the larger the tooth, so twice was kept. ota_pm stays at 69.0 deg or
   more, and held's move in the 100 ns after fast mode grows at ff_hot (39 to 45 % of the step, from 30 to 36 %).
   prbs48 still decodes 40 of 40 bits with idle_edges = 0 at every corner, and at tt mid lies at 44.0 to 48.3 % of
   the step after fast mode, against 42.4 to 47.5 % before (``doc/records.rst``, Hold settling and data without a
   carrier). The handover is unchanged. In one offset sample held still falls by about 7 mV in the 100 ns after
   fast mode and recovers only over microseconds (held still rising in the offset bench, below).

held above the one level at the weakest levels
   In acquire at -19.5 dBm at tt (run acq195_c1) the 0 dB setting gives a 9.2 mV det step, and held ends fast
   mode near 16 mV and stays at 15.3 to 17 mV, about 1.7 times the one level, so mid lies at 85 % of it. All 40
   bits still decode there, but the block run of the same step with a modelled det settles at 96 to 106 %, so
   the chain adds an error that the block does not have (det's ripple at the weakest level and the data
   slicer's offset are the suspects). This is not yet found.

held still rising in the offset bench
   In two mismatch samples of the offset bench at tt (run offset_c1) held lay 2 to 10 mV above det 0.5 us into
   the burst and kept rising by 3 to 4 mV per microsecond with data high. The cause is not a leak. A block run of
   ota_hold with det steady 40 mV above zb and gate high (tt, schematic, clr and fast as in the chain fixture)
   shows the same rise, and a 0 V source in each charger's drain puts all of it in the slow charger M26, which
   carries 44.8 nA at 2.5 us against the divider's 35.7 nA. The fast charger, the attack charger and the switches
   carry pA. Two things leave M26 too strong when fast mode ends:

   * The charger ratio is not the bleed ratio. In the block's operating point with fast mode on, the bleed
     carries 187 times the divider current (not 255, because of the switch and the contact resistance of the
     short resistor), while M28 carries only 74 times M26's current at the same gate voltage, because the narrow
     L = 2 um device is stronger than its W/L. M26 at the fast-mode gate voltage therefore carries 2.5 times the
     divider current, and slow mode needs g 40 to 91 mV higher over the corners and the 10 to 200 mV steps.
   * The fade moves g on its own (the held drop at the end of fast mode below).

   The slow loop cannot take such an error back within the burst. Its crossover is set by the held node's pole,
   about (gm of M26 + 1/R of the divider)/C of held, near 0.9 Mrad/s at the -48 dBm level, so the loop settles over
   several microseconds. In the block runs, doubling or quadrupling the slow tail, with or without fold sinks four
   times larger, still left a drift of 3.0 to 4.7 mV per us at a 200 mV step, and a longer M26 (L = 3 to 6 um)
   trims the ratio only at one level and corner (g moved from +11 to -68 mV over 10 to 200 mV at L = 6 um, tt),
   because the long device reaches moderate inversion long before M28. A stack of L = 0.5 um units was worse,
   because the 0.42 um units are narrower than M28's fingers. Every variant still drifted by more than 0.5 mV per
   us somewhere (plain ngspice runs of the ota_hold schematic of commit 56931fa with the chain fixture's clr and
   fast timing, not committed). This is not yet fixed. A handover that does not rely on the ratio needs a held pole
   that is independent of the level, for example a constant sink on held that the one charger carries in both
   modes, so that fast mode only changes the first stage.
