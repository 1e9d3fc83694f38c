Design review
=============

The plan was reviewed twice before circuit work, from the requirements and the plan alone, by working concrete
cases by hand. No circuit was simulated in either review. The table keeps every finding with its fix and the
bench or run that covers it. A cover marked pending names the part it waits for.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With nfet_01v8 follower and diode, rect must peak at 1.7 to 1.9 V at ss_cold, above what its PMOS driver
       reaches, so held never crosses the upper tap and the gain stays at 40 dB.
     - blocks
     - Native nfet_03v3_nvt follower and stacked diode, zb near 0.1 V, the headroom sum written for ss_cold.
     - agcstep and hi40 at ss_cold (above must trip). A slow ramp of ook_core to 1.5 T_hi is pending with the
       core bench.
   * - 2
     - A pfet_01v8 input pair has no common-mode range left above 0.36 to 0.6 V at ss_cold, below the held level.
     - blocks
     - pfet_01v8_lvt input pairs in ota_hold, ota_buf and the slicers.
     - ota_loop at every corner, hi40 at ss_cold.
   * - 3
     - A Miller OTA driving a separate charging PMOS gives the hold loop two integrators and about 0 deg of
       phase margin.
     - blocks
     - The charging PMOS is the OTA's second stage, compensated from held, with clr, fast and slow modes.
     - ota_loop (pm_deg at the -48 dBm and T_lo levels), agcstep.
   * - 4
     - The storage-capacitor window (RC from 7.24 to 10.38 ns) is narrower than the kit's R and C spread.
     - blocks
     - RC near 8 ns at tt with the det loads counted, idle sink well under the smallest step, a second pole
       as the fallback.
     - hi40 (fall_ns) at ss_cold and ripple at ff_hot. The opposite-passive crossings are pending.
   * - 5
     - Fixed tail currents make three gm*R products swing the -48 dBm step from 35 to 310 mV over the corners.
     - degrades
     - Constant-gm bias on res_high_po for the AGC tails and the rectifier, with start-up.
     - prbs48 prints a48_mv and step_mv at every corner, startup bench.
   * - 6
     - Two equal stages give about 17 dB each at 480 MHz, so the 40 dB setting gives about 34 dB.
     - degrades
     - Cgd neutralisation, a smaller stage 2, the rest of the level from the rectifier.
     - agc_ac bench (gain and step at each setting) and prbs48 step_mv.
   * - 7
     - At T_lo after a step to 20 dB the data slicer has little margin over the planned offsets.
     - degrades
     - sigma at det held to about 3 mV.
     - Pending: the recorded run of prbs at T_lo + 0.5 dB over 30 mismatch samples.
   * - 8
     - held - zb carries its offsets unhalved on a small lower window, so the AGC can hunt.
     - degrades
     - A window-path budget with 3 sigma under 12 mV.
     - make record-window-mc prints below_release_mv and above_trip_mv for 30 samples at tt against a sigma of
       4 mV each (records/records.toml); the offset bench printed them until commit 2236ee4. Its run on commit
       c163ef9 failed (sigma 8.86 and 12.70 mV over 27 samples, 3 with below clear at idle; doc/records.rst). The
       10 us hunting run at ss_cold is pending.
   * - 9
     - A gain switch leaves stale offset correction that the rectifier turns into a false held level.
     - degrades
     - AC-coupled stages whose loops correct their own input bias, clr through the blanking, above re-armed two
       clocks after clr.
     - agcstep. The run at -30 dBm from reset over 30 samples is pending.
   * - 10
     - agcstep could report 0 bits when the code never moves, and the trip searches had no result when nothing
       tripped.
     - degrades
     - settle_bits is the run's length unless the code ends at 2 and holds. A ramp that never trips gives no
       value and no second pass.
     - tests/measure.test (settle cases) and tests/trip.test (no-trip cases). The planted fault that lifts the
       upper tap is pending.
   * - 11
     - Without the slicer input pairs on det and held, the core bench reads the fall about 0.3 ns fast.
     - degrades
     - The core bench loads ook_core with the three slicers.
     - Pending with the core layout.
   * - 12
     - About 50 us of chain transient at 480 MHz risks the CI time.
     - degrades
     - Bench lengths bounded in bits and samples, faults aimed at short benches.
     - The CI time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A slow Miller integrator pulls up during ones and down during zeros, so held settles near the mean of det
       and mid falls to about 27 % of the step.
     - blocks
     - The data slicer's output gates the hold OTA's first stage, which integrates only while data is one.
     - A 10 us PRBS block run of the first hold cell made during design, not a committed bench. The recorded chain
       run with 10 us of PRBS before the segment is pending.
   * - 2
     - A -48 to -8 dBm step has to be seen through the slow hold loop, which needs microseconds.
     - blocks
     - A fast-attack path charges held whenever det exceeds it by a margin, outside the blanking too.
     - agcstep (settle_bits).
   * - 3
     - Rows that need the extracted core are measured on schematic netlists.
     - blocks
     - The extracted core must replace the schematic one in prbs48, hi40, ripple and prbs54.
     - Pending with the core layout.
   * - 4
     - A step up neither clears the hold nor starts fast acquisition, so mid stays low for microseconds.
     - blocks
     - Every gain change runs the same clear, acquisition and re-arm sequence, and restarts the below timer.
     - agc_ctrl. The transistor run of a -8 to -30 dBm drop is pending with the controller's bench.
   * - 5
     - ota_hold and agc_ctrl disagree on clr, and nothing tells the OTA when fast mode starts.
     - blocks
     - Separate clr and fast outputs from agc_ctrl: clr for 3 clocks, fast for the next 10, then slow.
     - prbs48 and agcstep, which run the controller's RTL.

Findings from the first simulations
-----------------------------------

The first transistor runs changed the plan in four places. They are kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The follower recovers the rect peak less a log loss of M*UT times the logarithm of the peak factor and of
       the charge-to-idle current ratio, so the detector law is nearly square at small swings. With the final
       detector the upper tap trips at -41.2 dBm at the 40 dB setting and the lower tap releases at -37.2 dBm at
       the 20 dB setting (tt), a window of about 16 dB against a 20 dB step, so a signal just above the upper tap
       steps down below the lower tap and can hunt.
     - blocks
     - None yet. A detector law that stays linear over 24 dB of AGC output is needed, for example a rectifier
       that spreads its gain over the window, or taps set from a law with less loss.
     - hi40 prints trip_dbm and ripple prints release_dbm at every corner. The hunting run at ss_cold is pending.
   * - S2
     - A follower and diode stack of two natives puts rect_idle below 0 V at the planned zb, and two stacked lvt
       devices leave no headroom for a 400 mV step at ss_cold (the law topped out at a 0.355 V step at tt and
       0.151 V at ss_cold, below the upper tap, so the AGC could never step down).
     - blocks
     - An nfet_01v8_lvt follower with its body at vss over a stacked native nfet_03v3_nvt diode at L = 0.9 um,
       which stays in subthreshold and adds its own slope with little drop. The rectifier's own bias loop sets
       rep near 0.1 V.
     - prbs48 step_mv and hi40 trip_dbm at every corner. At ss_cold the law reaches the upper tap only near the
       top, so hi40 can find no trip there.
   * - S3
     - The rectifier's idle current against its replica's carries the output device's mismatch (rect against
       rect_idle about 11 mV sigma in the first detector), which the follower turns into a spread of the zero
       level and of the step.
     - blocks
     - None yet. Larger output devices, or AC coupling of rect with a correction for its signal-dependent shift.
     - offset over 30 samples at tt.
   * - S4
     - The fast hold mode charges held even while held is above det, because the frozen first stage dumps its
       pair current and pulls charge from the fold nodes when it is enabled again. After the last gain step held
       ends far above the one level and the next bits are lost.
     - blocks
     - The frozen first stage dumps into a node held at the fold level, the charger gate is isolated while
       frozen, and both chargers are switched off at their sources.
     - agcstep (correct_bits after the step) at every corner.

Review of the first cut
-----------------------

The landed chain was run from reset and across the input range, and its netlists, benches and plots were read.
Each finding has its failing case, and the bench or recorded run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - From reset at a level between the 40 dB upper trip and the 20 dB lower release (tt), the gain stepped once to
       20 dB, then held sat 37 to 49 mV above zb for 8 us against a 19 mV one level. Data stayed low on most ones,
       so the data-gated hold was frozen and held never fell, and below never fired. 15 of 40 bits were lost.
     - blocks
     - agc_ctrl synchronises data and, after 9 clocks of low data in tracking, reruns clear and fast at the same
       gain; the release re-arms only after data has been high. clr also presets mid.
     - acquire at -39.5 and -37.4 dBm from reset (between the trips) at every corner, and the drop rows, both in
       records/records.toml (make record-acquire and make record-drop, outside CI). At tt -37.4 dBm still hunts
       across the window gap (R2), listed in signoff/pending.
   * - R2
     - The window (upper trip of a setting to the lower release of the next) was about 16 dB against the 20 dB step
       at tt, so the hunt margin was about -4 dB, and a level in the gap steps down below the next lower tap or
       hunts. The law is near square at small swings and spreads four times between ss_cold and ff_hot.
     - blocks
     - Not closed. The upper tap is lowered to 248 mV and a diode load on the rectifier output compresses the top
       of the law. The closure and three attempts are in doc/design_notes.rst; the bottom of the law is still
       near square.
     - hunt (hunt_margin at every corner, listed as unmet in signoff/pending with its figures), and the same
       margins over 30 samples at tt in records/records.toml (make record-hunt-mc), not run yet.
   * - R3
     - From reset in the middle of the 20 dB range (tt), the gain went 40, 20 and 0 dB within 150 ns, with held
       305 mV above zb at the second step, and stepped back up 2.3 us later. 12 bits of the segment were lost.
     - blocks
     - clr parks the charger gate on its own diode, the fold keeps its headroom in fast mode, and the first stage
       fades out of fast mode before the fast charger and bleed drop. The fast-mode offset is 1.7 to 5.0 mV.
     - acquire at -28.5 dBm from reset (make record-acquire; one step at tt and ss_cold, a hunt at ff_hot that is
       listed), agcstep, and the fast-mode pm_deg values of ota_loop.
   * - R4
     - After a burst near the top of the 0 dB range, a level near its bottom gave a 9.5 mV det step while held
       decayed from 80 mV over microseconds. 23 of 40 bits were right at every corner.
     - degrades
     - The data-low release of R1 reacquires the hold at the same gain after a drop. It stays off while below is
       asserted, because it restarted the below timer and the gain never stepped up after a -8 to -30 dBm drop.
     - drop_0db, drop_20db, drop_step_up and drop_step_down at every corner (make record-drop, outside CI since
       commit 8783e82). drop_step_up gives 105, 105 and 51
       bits. drop_0db steps up at tt and ff_hot, because -19.5 dBm lies under the 0 dB setting's lower release
       (R2), and is listed in signoff/pending with drop_20db.
   * - R5
     - Offset at the slicer over 30 samples at tt spanned -0.488 to 0.348 of the -48 dBm step (mean -0.070), three
       times the limit. The rectifier output devices ran at L = 0.15 um in weak inversion, and the bench took the
       zero level 100 to 190 ns after power-up.
     - blocks
     - The bench takes only settled levels. A mismatch budget by device puts 94 % of the detector's variance on
       M12 and M13; resizing them made it worse, so the row is not closed.
     - offset over 30 samples at tt, listed as unmet in signoff/pending.
   * - R6
     - zb carried about 7 mV of 480 MHz ripple during ones at -48 dBm (tt) and drooped after each burst, because the
       main detector's discharge current returned through ota_buf. mid and both taps ride on zb.
     - degrades
     - Both detector discharge resistors return to vss, so the signal current stays off zb, and zb has 6.3 pF
       behind about 1.4 kohm. At ff_hot the rest came from the rectifier: the carrier on the output driver's gate
       reached the shared gate-bias line through R9, its diode rectified it, and the idle level moved with the
       data. R9 is now 100 um long.
     - prbs48 prints zb_pp_ratio (row zb_ripple, at most 0.05): 0.0018 at tt, 0.0007 at ss_cold and 0.0082 at
       ff_hot with the longer R9 (0.031, 0.011 and 0.091 before it).
   * - R7
     - No netlist had an estimated wire load, though the datasheet said the figures included them.
     - degrades
     - Plain capacitors named cw_* (SPICE levels) and Cw* (cells), marked as wire-load estimates, on every net
       between cells and on the long inner nets of the AGC stages and the bias cell. With them the -48 dBm step
       at tt fell from 132 to 110 mV and prbs48 still decodes 40 of 40 at tt. The core's own estimates were
       removed when its extracted netlist replaced them in the chain benches.
     - Every netlist that prbs48 builds (cells.spice of its run folder).
   * - R8
     - fall_hi40 was 13.43 ns at ss_cold against 12.5 ns, while ripple_lo at ff_hot was 0.119 of the 0.25 allowed.
     - blocks
     - Shorter filter resistors in pkdet and the discharge return to vss.
     - hi40 fall_ns at every corner: 8.75, 10.84 and 7.19 ns at tt, ss_cold and ff_hot, with ripple_lo at most
       0.203 (ff_hot).
   * - R9
     - The below slicer did not switch with both inputs near 0.1 V at ff_hot, where zb is 0.09 V, so the gain could
       not step up there. The folded slicer that did switch broke the chain's operating point at ss_cold.
     - blocks
     - The slicer pair's bodies go to vdd, so the pair stays saturated at 0.1 V common mode.
     - slicer bench (slicer_delay_lo and slicer_delay_hi at most 3 ns, at 0.1 and 0.65 V common mode) at every
       corner: at most 2.36 and 2.66 ns.

Review of the drawn core
------------------------

The clean-clone CI of commit 83c8479 was read, the chain was run from reset and across the input range on the
extracted core, and the netlists, the extracted core, the layout plots, the design notes and the waveforms were
read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drawn core converts half as well as its schematic. The -48 dBm det step is 39.2, 29.3 and 23.9 mV at
       tt, ss_cold and ff_hot on the extracted core against 79.2, 61.8 and 52.6 mV on the schematic. The
       rectifier's signal nets carry 12 to 88 fF of wiring (rect_idle 88, rect 70, goi 48, go 43, gp and gn
       37 fF), because every device group stands in its own row, its passives in another, and the nets between
       them run to a column of tracks. The core covers 460 by 257 um for about 140 transistors.
     - blocks
     - The detector block is redrawn as one cluster about a mirror axis, main path on one side and replica on the
       other, with dummies at the ends of each matched row (doc/design_notes.rst, Floorplan of the detector).
       With the first-cut rectifier the step became 68.3, 52.6 and 41.7 mV at tt, ss_cold and ff_hot (commit
       585d855). With the drivers resized for L2 it is 74.9, 60.2 and 39.9 mV (drawing of commit 6f36eec), and
       rect, rect_idle, go and the follower node dpf carry 56 to 290 fF each, most of it on the wide drivers and
       C3.
     - step_m48 (at least 45 mV at every corner, listed in signoff/pending for ff_hot) and step_m48_tt (at least
       70 mV at tt). The net table in doc/design_notes.rst. The rest of the core is not yet redrawn
       (core_layout_script and core_area in signoff/pending).
   * - L2
     - The offset row has no figure: 27 of 30 samples stop with mid not settled, because held keeps rising by 3 to
       4 mV per us with data high through the burst.
     - blocks
     - The detector's own sigma is cut from 7.8 to 2.6 mV on the schematic (make record-det-budget): the drivers
       M12 and M13 are 640 um wide in weak inversion, driven through C3 by a follower. The cause of held rising
       with data high is found, not removed: the slow charger leaves fast mode 2.5 times too strong, because its
       ratio to the fast charger is 74 against the bleed's 187. In the clean-clone CI of d6937a6, 23 of 30 samples
       settle, with a mean of -0.042 and a sigma of 0.165 of the step, so held's landing and drift now set the
       spread.
     - offset over 30 samples at tt, and hold_drift (under 0.5 mV per us over 30 samples), both listed in
       signoff/pending.
   * - L3
     - In prbs48 at tt held sits near 58 % of the step at the end of fast mode and creeps towards 76 % over 1.7 us,
       so mid lies at 26 to 36 % of the step. At the weakest level of a setting held settles at 1.4 to 1.7 times
       the one level.
     - degrades
     - Not fixed. vcas of ota_hold switches with tg, which brings mid to 43.9 to 50.8 % of the step at tt in
       prbs48 (commit 9292a34, first-cut rectifier). The fast loop was found too slow to land within fast mode, and
       its tail, fold sinks and dump sink are now twice as large: held ends fast mode within 2.4 to 2.7 % of the
       one level at tt, but 13 to 14 % under it at ss_cold and 13 to 21 % over it at ff_hot (hold bench, commit
       596c868), and the handover after fast mode is unchanged.
     - hold_error_m48, hold_error_20db and hold_error_0db (within 4 % at every corner, hold bench) and
       hold_acquisition, listed in signoff/pending.
   * - L4
     - zb_ripple is 0.053 of the step at ff_hot against 0.05. The main detector's hold and filter nodes couple 22
       and 25 fF into the replica's, and det to rep 17 fF. zb dips by about 23 mV at tt when clear ends and fast
       mode starts, and by about 8 mV at tt and 10 mV at ff_hot (40 % of the step there) some 100 ns after fast
       mode ends.
     - degrades
     - With the first-cut rectifier the redrawn cluster brought zb_ripple to 0.0064, 0.0061 and 0.0109 (commit
       585d855). With the resized rectifier ff_hot gives 0.18, with zb moving with the data. The cause is found
       and not removed: at ff_hot the diode M11 carries only 1.9 uA, so vgb has about 40 kOhm, go's mean moves by
       5 to 6 mV in each burst and vgb follows it through R9 into goi and the replica. A decoupling capacitor, a
       resistor from vdd, an lvt diode and a longer R9 each broke another figure (doc/design_notes.rst). The
       kicks at the ends of fast mode are not removed.
     - zb_ripple at every corner and hold_kick_m48 (at most 10 % in the hold bench), listed in signoff/pending
       with hold_kicks_chain.
   * - L5
     - The clean-clone CI took 4217 s on 8 cores.
     - degrades
     - A chain run costs about 89 s of one core per simulated microsecond on the machine as it was, and a larger
       time step loses 13 to 15 % of the step (doc/records.rst). Acquisition from reset and the drops (45 chain
       runs) became make targets of the records, the core bench now simulates the merged extracted core, and the
       core and hi40 ramps end where above trips. The clean-clone CIs of bd3cc3b and 2015616 took 1603 and 1129 s here,
       which now has 8 cores of one thread each; the same chain figures took about 4,960 s on d6937a6 on the
       machine as it was then. The offset bench's 30 samples of 4.75 us are still about two thirds of the run
       time, and their burst is not shortened while the hold drifts.
     - The CI time printed by .ci/run, and offset_bench_length in signoff/pending.
   * - L6
     - Without a carrier det and mid both sit at the zero level, so the data slicer decides on its own offset. In
       prbs48 at tt data is high for 130 ns between 20 and 200 ns, and between 10 and 90 % of the supply for
       27 ns. The same holds in any silence after the divider has brought mid down to zb.
     - degrades
     - data is asserted only while det lies above both mid and a floor of 0.18 of the lower tap above zb (6.4 mV
       at tt), from a second slicer and a kit and2 cell in ook_afe. prbs54 still decodes 40 of 40 bits at tt.
     - idle_data_reset (prbs48 before the carrier, every corner) and idle_data_offset (1 us after the offset
       bench's burst, 30 samples). Silence after mid has settled on zb is not covered.
   * - L7
     - The layout script had grown into a small router: 1469 lines and 61 procedures, with spine and channel track
       assignment and a search for a free height, which is also what produced L1.
     - degrades
     - Not fixed. The detector cluster is drawn with placed rows and explicit wires, and the local tracks and
       the free-height search are gone, but the script has grown to 1,900 lines and 66 procedures. The rectifier's bias loop, ota_buf, ota_hold, ook_passives and the top
       assembly still use the spine and channel tracks.
     - core_layout_script in signoff/pending.
   * - L8
     - With the resized rectifier the detector fell slowly after strong bursts at ss_cold (fall_hi40 17.55 ns,
       agc_settle 71 bits, 29 of 40 bits after the step, clean-clone CI of f3d72ae).
     - blocks
     - The follower's sink M29 could not slew C3 and the drivers' gates down, so dpf's mean rose by 45 mV in a
       burst and go ended 28 mV under vgb. M29 is doubled to 90 times ib, which gave 9.78 ns, 17 bits and 40 of
       40 at ss_cold on the merged core (commit ae387ed) for 0.5 mA more supply at tt.
     - fall_hi40, agc_settle, agc_after_step and ripple_lo at every corner.
   * - L9
     - In agcstep at tt on the merged core the hold was released in the middle of the segment at the 0 dB
       setting and one bit was lost (39 of 40), with no run of zeros longer than four bits.
     - blocks
     - agc_ctrl sampled data only on the rising clock edge, which can fall outside a lone one whose data pulse is
       shorter than a bit. It now also samples data on the falling edge, and a clock counts as low only when
       neither edge saw it high.
     - agc_after_step, and the controller bench's case of two 20 ns ones between rising edges, which the earlier
       controller fails.
   * - L10
     - At ff_hot the 0 dB setting held -8 dBm under the lower tap, so the code left 2 after 166 bits.
     - blocks
     - Rectifier outputs and M11 at L = 0.25 um, out of DIBL.
     - agcstep over 220 bits, every corner.
   * - L11
     - At ff_hot held drooped in slow mode after the -8 dBm step, and the code left 2 at 430 bits.
     - blocks
     - Slow mode gates ota_hold's M11 input between det and held, not the fold and g, which en and enb kicked.
     - agc_settle_800, make record-agc-hold.
