Records
=======

These are the runs that are too long for CI or that check the design outside its corners. Each entry gives the
command that made it, the commit of the design it ran on, and its result, failures included. Every figure here is
from the schematic netlists with estimated wire loads, except the layout checks and the runs at the end, which
name the extracted core where they used it.

Commits named here and not in the history
-----------------------------------------

The entries that name commits from f3d72ae to d6937a6 and 2071a63 (and 294247c, 596c868, c238ac8, ae387ed and
others of the same line of work) ran on commits that were not kept in the history: that work was committed again,
unchanged, as fb5e367 (circuits, controller, layout and model), c72a198 (benches and records) and fa5f024 (documents),
whose circuits are those of d6937a6. Their figures stand as the runs printed them; the later CI entries name
commits that are in the history.

Long records
------------

The make targets ``record-long-prbs``, ``record-hunting``, ``record-tlo``, ``record-one-step`` and ``record-hunt-mc``
(five of the targets of ``make records``) run through ``records/records.toml``, which includes ``signoff/ook.toml``. They ran
on commit 44fdb0d from a separate checkout, each with the target's command and two or three cores (``-j 2``,
``-j 3`` for the hunt samples). That commit predates the rectifier's R9 and R4 changes and the hold's charger
change. The -8 to
-30 dBm drop through a step up is the drop_step_up row of the drop bench, which ``make record-drop`` runs at
every corner, outside CI.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - Result
   * - record-long-prbs
     - ook_rx from reset through 400 bits (10 us) of prbs before the checked segment, -48 dBm, each corner
     - passed: 40 of 40 bits at tt, ss_cold and ff_hot, code 0 held, no gain change
   * - record-hunting
     - hi40's upper trip at ss_cold, then ook_rx 0.5 dB above it for 10 us, counting gain changes
     - failed: upper trip -34.25 dBm, and at -33.75 dBm the gain changed 8 times in the 10 us (hunting across
       the window gap), 39 of 40 bits, code not held; the target exits with the failed row
   * - record-tlo
     - the lower release at the 20 dB setting, then prbs 0.5 dB above it, 30 mismatch samples at tt
     - failed: 15 of 30 samples decoded fewer than 40 bits (17 to 40); the lower release itself spread from
       -46.8 to -30.0 dBm over the samples (sigma 5.4 dB)
   * - record-one-step
     - ook_rx from reset at -30 dBm, 30 mismatch samples at tt, one gain change expected
     - failed: 23 of 30 samples stepped once to code 1; 7 ended at code 0 after 2 extra gain changes
   * - record-hunt-mc
     - the hunt bench over 30 mismatch samples at tt, rows hunt_margin_mc_40 and hunt_margin_mc_20 (3 sigma
       above 0 dB); about two and a half hours of CPU, so it runs outside CI
     - stopped after 13 of 30 samples to free the cores for CI: 40/20 dB margins -2.95 to -7.26 dB (13
       samples), 20/0 dB margins -6.18 to -7.87 dB (8 samples), all below the 0 dB that the rows ask of the
       mean less 3 sigma

Records on the model
--------------------

``make record-model`` runs ``tools/model_records.tcl``, which takes each corner in turn. The model bench
(``signoff sim signoff/ook.toml model``) gives the detector's fitted card and the gain of the AGC stages at the
three settings from block runs of the schematics at that corner, and the script writes them to
``build/records/model_params.spice``. ``records/records.toml`` then runs two decks on the model chain: ook_rx with
its controller running as RTL around ``model/ook_afe_model.spice``, in which the detector's Verilog-A model sits
between behavioural AGC stages, hold, zero-level buffer and slicers, with the core's own kit passives (hold
capacitor, divider, ladder, zb decoupling). The stages share the 40 dB setting's gain equally and limit at
0.72 V, and the hold is a proportional and integral charger gated by data, scaled by 255 in fast mode with a bleed
of the same ratio. Those values are the plan's and the hold's design targets, not extracted, so the records show
how the controller and the window behave on the detector's law, not the transistor hold's faults.

model_acquire runs from reset at every 0.5 dB from -50 to -6 dBm (the acquire stimulus, 2.86 us), and
model_levels runs 100 us of prbs7 from reset through ten pieces of 400 bits at -48, -38, -28, -18, -8, -13, -23,
-33, -43 and -48 dBm, checking the last 200 bits of each piece (``benches/post/levels.tcl``). They ran on commit
da2b06d (tt on dd2a69d, whose design files are the same), with ``-j 5`` at tt and ``-j 2`` at the other corners,
beside a clean-clone CI run.

.. list-table:: make record-model
   :header-rows: 1

   * - Corner
     - model_acquire, every 0.5 dB from reset
     - model_levels, 100 us through ten levels
   * - tt
     - failed: 40 of 40 bits with the code held at every level outside two bands; from -38 to -32.5 dBm and from
       -19.5 to -13 dBm the gain changes twice more than the level needs (down and back up, or up and back down)
       and the code moves inside the segment, with 39 of 40 bits in the lower band; -39.5 dBm gives 39 bits
     - failed: worst piece 3 errors in 200 bits (-38 dBm, 7 gain changes); -18 dBm 1 error and 8 changes,
       -13 dBm 6 changes; every other piece decodes all 200 bits with only its own move
   * - ss_cold
     - failed: the same two bands at -35.5 to -31.5 dBm (38 or 39 bits) and -18 to -13 dBm (40 bits, code
       moving), 2 extra changes each; 40 of 40 with the code held elsewhere
     - failed: worst piece 2 errors (-18 dBm, 7 gain changes); -13 dBm 2 changes; every other piece clean
   * - ff_hot
     - failed: bands at -37 to -30 dBm (39 or 40 bits) and -18 to -9.5 dBm (40 bits, code moving), 2 extra
       changes each; 40 of 40 with the code held elsewhere
     - failed: worst piece 2 errors (-18 dBm, 7 gain changes); -13 dBm 6 changes, -33 dBm 1 error and 6
       changes, -8 dBm 2 changes; every other piece clean

Both bands are the window gap that ``signoff/pending`` lists as agc_window: the level steps the gain one way, the
next setting's window does not hold it, and the controller steps back after below has persisted. The bands lie
where the plan's settings overlap and are 4 to 9 dB wide, so the model's window falls 4 to 9 dB short of the 20 dB
gain step at each pair, against the -2.2 to -7.1 dB hunt margins that the hunt bench found on the schematic.
The controller itself does what its rules say in every run.

The 0 dB setting at ff_hot
--------------------------

``signoff sim signoff/ook.toml agcstep --corner ff_hot`` on commit 86a4397, the first with agcstep run over 220
bits after the step, gave settle_bits 220 (extracted core): the code went to 1 at 3.4 bits, to 2 at 10.3 bits,
back to 1 at 166.3 bits and to 2 again at 172.3 bits, with held 37.4, 33.7 and 29.4 mV above zb from 2.0 to 2.9,
2.9 to 3.6 and 4 to 5 us against a lower tap of 32.6 mV. tt and ss_cold gave 12 and 17 bits on the same bench.

The level at each crossing comes from a hand-written deck that was not committed: ook_afe with the extracted core
and the controls of ``benches/lib/afe_fixture.spice``, lo1 and lo2 held at the 0 dB or the 40 dB setting, a CW
carrier from 200 ns through 50 ohm and the 100 pF coupling capacitor, clr to 225 ns and fast to 475 ns, and det,
held and tap_lo averaged over zb from 1.2 to 1.6 us. The twelve crossings have typical passives, the three corners
their own. On commit 86a4397 -8 dBm in the 0 dB setting gave 0.95 of the lower tap at ff_hot and 2.02 at tt.

.. list-table:: det step over the lower tap, and held above zb, on the extracted core of commit b72675d (the -48 dBm column of 86a4397 is the same deck on that commit)
   :header-rows: 1

   * - Devices, supply, temperature
     - -8 dBm, 0 dB setting, det step over tap_lo
     - held above zb there, mV
     - -48 dBm, 40 dB setting, det step over tap_lo
     - the same on 86a4397
   * - tt, 1.62 V, 0 C
     - 3.41
     - 109.4
     - 3.02
     - 2.00
   * - tt, 1.62 V, 70 C
     - 5.11
     - 168.3
     - 1.88
     - 0.99
   * - tt, 1.98 V, 0 C
     - 3.01
     - 104.2
     - 4.26
     - 3.14
   * - tt, 1.98 V, 70 C
     - 2.94
     - 103.0
     - 3.40
     - 2.18
   * - ss, 1.62 V, 0 C
     - 4.21
     - 129.0
     - 2.43
     - 2.07
   * - ss, 1.62 V, 70 C
     - 6.01
     - 185.5
     - 1.27
     - 0.90
   * - ss, 1.98 V, 0 C
     - 2.61
     - 89.0
     - 3.89
     - 3.46
   * - ss, 1.98 V, 70 C
     - 3.04
     - 101.3
     - 3.03
     - 2.48
   * - ff, 1.62 V, 0 C
     - 3.37
     - 113.5
     - 3.77
     - 1.78
   * - ff, 1.62 V, 70 C
     - 3.66
     - 128.2
     - 1.99
     - 0.65
   * - ff, 1.98 V, 0 C
     - 3.72
     - 131.4
     - 5.22
     - 2.81
   * - ff, 1.98 V, 70 C
     - 2.42
     - 87.4
     - 3.67
     - 1.39
   * - tt corner
     - 3.10
     - 104.9
     - 3.45
     -
   * - ss_cold corner
     - 3.47
     - 127.4
     - 2.26
     -
   * - ff_hot corner
     - 2.53
     - 75.8
     - 3.37
     -

At 1.62 V and 70 C the 40 dB setting converts least, because the AGC stages lose gain at 480 MHz there, and
-48 dBm lies under the lower tap on 86a4397 at every device corner; on b72675d it lies 1.27 to 1.99 times above.

The rectifier variants below ran in scratch checkouts of 86a4397 with the layout script changed to match (DRC and
LVS passed except where noted), each bench by ``signoff sim signoff/ook.toml BENCH --corner C`` on the merged
extracted core. None of them was committed. "Fast stage" is the width of ota_hold's fast tail and fast fold sinks
against 86a4397.

.. list-table:: rectifier variants
   :header-rows: 1

   * - Variant
     - Result
   * - M11, M12, M13 at L = 0.25 um, nothing else
     - agcstep 11, 17 and 11 bits; hold_error at tt -6.05, -5.79 and -6.19 % (missed); prbs48 38 of 40 at
       ss_cold; rect_loop_pm 63.6 deg at tt and 44.2 deg at ff_passive_high (records/crossings.toml)
   * - the same, R17 at 12 um
     - rect_loop_pm at least 72.4 deg over ten corner settings (a copy of the rect_loop deck, not committed);
       ripple_lo 0.2038 at ff_hot; fall_hi40 10.46 ns at ss_cold
   * - outputs 320 um, R10 and R13 at 15 um
     - hold_error at tt -4.48, -4.24 and -4.50 %; prbs48 40 of 40 at ss_cold; -8 dBm in the 0 dB setting 2.12
       times the lower tap at ff_hot
   * - the same, R4 at 1 um
     - hold_error at tt -3.96, -3.74 and -4.05 %; -8 dBm 1.89 times the lower tap at ff_hot
   * - the same, fast stage 1.25 times
     - hold_error at tt -2.23, -1.56 and -1.63 %, at ff_hot +6.65, +11.0 and +12.4 %
   * - outputs 320 um, R10 at 15 um, fast stage 1.25 times, R17 at 18 um
     - ripple_lo 0.4024 at ff_hot (missed); hold_error at tt -3.0 %
   * - the same with R10 at 40 um
     - ripple_lo 0.3274 at ff_hot; hold_error at tt -4.04 %
   * - outputs 640 um, fast stage 1.25 times, R10 at 20, 30 and 40 um
     - ripple_lo 0.2721, 0.2517 and 0.2345 at ff_hot; hold_error at tt -3.26, -4.01 and -4.55 %
   * - outputs 640 um, R10 at 40 um, fast stage 1.5 times
     - hold_error at tt -3.38, -3.38 and -2.90 %, at ss_cold -4.84, -6.27 and -9.15 %, at ff_hot +1.82, +3.17 and
       +5.34 %; prbs48 38 of 40 at ss_cold, where det reached 87 to 91 mV in long runs of ones against 79 to
       81 mV in the preamble
   * - the same, R9 at 6 um
     - prbs48 40 of 40 at ss_cold; ripple_lo 0.2551 at ff_hot; fall_hi40 10.49 ns at ss_cold
   * - the same, C2 at 10 um (as committed in b72675d; the first cut of its layout failed DRC, and the extraction
       of that cut was simulated)
     - ripple_lo 0.2278 at ff_hot; fall_hi40 11.22 ns at ss_cold; prbs48 40 of 40 at ss_cold
   * - the same, C2 at 10.6 um (failed DRC, extraction simulated)
     - ripple_lo 0.2126; fall_hi40 11.70 ns at ss_cold

Reset after power-up
--------------------

``make record-power-up`` on commit 50ca7d1 (``signoff sim records/records.toml power_up --corner
tt,ss_cold,ff_hot``, extracted core) ramps the supply from 0 to its corner value between 10 and 30 ns with rst_n
held low and no carrier. zb came within 2 mV of its final value (60.6, 45.7 and 80.1 mV) 1.73, 2.88 and 1.13 us
after the supply reached 90 % at tt, ss_cold and ff_hot, and the supply current within 5 % of its final value
(4.96, 3.91 and 6.55 mA) after 1.49, 2.49 and 0.90 us.

Two hand-written copies of that deck (not committed) added the prbs48 stimulus. With rst_n released 4 us after the
supply reached 90 % and -48 dBm from 4.1 us, every bit from the third on decoded at ss_cold, the segment with it,
and every bit at tt. At ss_cold with rst_n released 0.28 us after the ramp and -48 dBm from 0.4 us, data stayed low
throughout (23 of the segment's 40 bits, its zeros), zb was still under 5 mV at 2 us, and held lay 35.4 mV under
zb at 3 us and 15.2 mV under it at 6 us.

The AGC code for 800 bits after the step
---------------------------------------

``make record-agc-hold`` (``signoff sim records/records.toml agchold --corner tt,ss_cold,ff_hot -j 3``, extracted
core) runs the agcstep pattern with 800 bits of -8 dBm prbs7 after the -48 to -8 dBm step at 1.0 us, and takes
settle_bits from the last code change over the whole run. Held less zb below is the mean over each microsecond.

On the design of commit e536ff0 (18 minutes for the three corners on three cores) the row agc_settle_800 failed
at ff_hot:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_bits
     - held less zb, 1 to 2 us after the step
     - 7 to 8 us
     - 18 to 19 us
     - tap_lo less zb
   * - tt
     - 11
     - 96.3 mV
     - 75.9 mV
     - 53.2 mV
     - 35.2 mV
   * - ss_cold
     - 17
     - 95.7 mV
     - 94.1 mV
     - 83.6 mV
     - 37.2 mV
   * - ff_hot
     - 438
     - 78.4 mV
     - 38.9 mV
     - 43.6 mV
     - 32.6 mV

At ff_hot held crossed tap_lo 9 to 10 us after the step, below persisted, and the code went from 2 to 1 at 430
bits and back to 2 at 437, after which held fell again in the same way.

On commit a0faadd, where ota_hold gates M11's input instead of the fold in slow mode, the row was met at every
corner (about 30 minutes of one core per corner, three corners at a time beside a sign-off run). ``make
crossings-agc-hold`` ran the same bench at the other crossings; eight of its ten runs were stopped after about 35
minutes of CPU each to free the cores for CI, and gave no figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_bits
     - held less zb, 1 to 2 us after the step
     - 4 to 5 us
     - 19 to 20 us
     - tap_lo less zb
   * - tt
     - 12
     - 79.2 mV
     - 75.7 mV
     - 73.3 mV
     - 35.2 mV
   * - ss_cold
     - 19
     - 83.0 mV
     - 88.5 mV
     - 75.3 mV
     - 37.2 mV
   * - ff_hot
     - 11
     - 61.5 mV
     - 55.5 mV
     - 56.9 mV
     - 32.6 mV
   * - tt_hot_hv (tt, 1.98 V, 70 C)
     - 11
     - 83.0 mV
     - 76.9 mV
     - 77.0 mV
     - 36.7 mV
   * - ss_hot_lv (ss, 1.62 V, 70 C)
     - 18
     - 147.1 mV
     - 132.0 mV
     - 121.0 mV
     - 38.9 mV
   * - ff_hot_lv (ff, 1.62 V, 70 C)
     - 12
     - 109.2 mV
     - 96.3 mV
     - 97.6 mV
     - 31.5 mV

The code changed twice (0 to 1 to 2) in every run. held at ss_cold still fell by about 0.7 mV per us at the end.
The crossings tt_cold_lv, tt_cold_hv, tt_hot_lv, ss_cold_hv, ss_hot_hv, ff_cold_lv and ff_cold_hv were not
completed, and ff_passive_high and ss_passive_low are not in the target.

Fast tail after the slow-mode input switches
--------------------------------------------

``signoff sim signoff/ook.toml hold --corner tt,ss_cold,ff_hot`` (extracted core) on the slow-mode input switches
of a0faadd with four widths of the fast tail M9, with the fast fold sinks M18 and M19 and the dump sink M69 scaled
with it. The 1.0 column is from the sign-off run of the same design with the 36 uA tail (before a0faadd, not
committed); the other three are uncommitted variants, and a0faadd keeps 1.75. hold_error is held less det's one
level when fast mode ends, in % of the step, and hold_kick the largest move of held in the 100 ns after it.

.. list-table::
   :header-rows: 1

   * - Row, corner
     - 1.0 (36 uA)
     - 1.5
     - 1.75
     - 2.0
   * - hold_error_m48 tt / ss_cold / ff_hot
     - -7.60 / -9.95 / -5.24
     - -5.57 / -0.46 / +1.36
     - -3.73 / +8.71 / +3.04
     - -2.05 / +22.76 / +8.60
   * - hold_error_20db tt / ss_cold / ff_hot
     - -7.28 / -11.64 / -1.91
     - -4.76 / -1.01 / +5.40
     - -3.31 / +7.29 / +3.94
     - -1.33 / +18.27 / +6.89
   * - hold_error_0db tt / ss_cold / ff_hot
     - -7.27 / -13.64 / -1.35
     - -4.44 / -6.12 / +4.42
     - -2.66 / +0.29 / +7.30
     - -0.75 / +9.43 / +10.30
   * - hold_kick_m48 tt / ss_cold / ff_hot
     - 13.74 / 4.69 / 23.56
     - 17.57 / 4.72 / 29.60
     - 19.45 / 7.56 / 30.82
     - 21.59 / 12.16 / 36.92

On 50ca7d1 the rows gave -3.69 / -5.45 / +2.66, -3.27 / -7.22 / +4.01, -3.14 / -9.49 / +7.07 and 13.9 / 9.8 /
22.2. 1.75 is the only width tried that keeps every row and corner that held on 50ca7d1.

make records on commit b72675d
------------------------------

``make -k record-long-prbs record-hunting record-model record-det-budget`` and ``make -k record-tlo
record-one-step record-hunt-mc record-window-mc record-acquire record-drop`` ran at once on commit b72675d (the
rectifier outputs at L = 0.25 um, extracted core), after ``make crossings`` (Crossings, below) on the same commit,
with up to about 14 ngspice runs on the 8 cores; the two groups took 80.6 and 74.4 minutes of wall time.

.. list-table::
   :header-rows: 1

   * - Target
     - Result
   * - record-det-budget
     - failed: the detector's sigma between main and replica 4.41 mV at rest, 3.35 mV at -48 dBm and 4.61 mV at
       the lower tap at tt on the schematic, with a 103.83 mV step at -48 dBm (det_sigma, at most 3 mV, missed);
       M12 and M13 give 2.9 to 3.0 mV each. Against the -48 dBm step the sigma is 3.2 %, against 3.5 % on
       bd3cc3b
   * - record-long-prbs
     - passed: 40 of 40 bits at tt, ss_cold and ff_hot after 400 bits of prbs at -48 dBm, code 0 held, no gain
       change
   * - record-hunting
     - failed: hi40's upper trip at ss_cold -37.13 dBm (ber_hi40 40 bits, fall_hi40 11.22 ns, both met), and at
       -36.63 dBm 37 of 40 bits with 7 gain changes in the 10 us (6 more than the level needs)
   * - record-tlo
     - failed: in sample 6 below never fell, so the measure of the release found nothing and the sample gave no
       figure; of the other 29, 20 decoded fewer than 40 bits (17 to 39)
   * - record-one-step
     - passed its rows: all 30 samples stepped once to code 1 with no extra change; samples 10 and 12 decoded 25
       and 21 bits, the others 40 (acquire_bits at tt without mismatch: 40)
   * - record-hunt-mc
     - failed: 22 of 30 samples gave a 40/20 dB margin, from -5.62 to -0.49 dB, and 23 a 20/0 dB margin, from
       -9.58 to -3.64 dB; the others found no lasting release of below; up40 from -41.75 to -37.45 dBm. Without
       mismatch -3.49 and -6.72 dB
   * - record-window-mc
     - failed: in 29 samples held above zb at the below release had a mean of 38.4 mV and a sigma of 10.8 mV (11.9
       to 62.2 mV), and at the above trip 251.4 mV and 13.2 mV (215.3 to 270.0 mV), against 4 mV each; in sample
       6 below was clear where the ramp starts
   * - record-acquire
     - failed: from reset, 40 of 40 bits with the code held at every level except -39.5 dBm at tt (39 bits, 2
       extra gain changes, the code moving), -17.4 and -19.5 dBm at tt (34 and 28 bits), -37.4 dBm at ss_cold
       (40 bits, the code moving with 2 extra changes), -19.5 dBm at ss_cold (33 bits), and at ff_hot -37.4 dBm
       (39 bits, the code moving), -39.5 dBm (40 bits, the code moving), -17.4 and -19.5 dBm (34 and 24 bits)
   * - record-drop
     - failed: drop_step_up 105, 107 and 160 bits at tt, ss_cold and ff_hot (at most 128, missed at ff_hot,
       code 2 to 1) and drop_step_down 9, 10 and 5 bits (met, code 1 to 2); drop_0db (-9 to -19.5 dBm) and
       drop_20db (-17.4 to -39.5 dBm) gave 80 bits, the run's length, at every corner (missed); before the -17.4
       dBm drop the code stood at 2 at every corner, and after it at 2 at tt and 1 at ss_cold and ff_hot
   * - record-model
     - failed at every corner, in the window gap only. model_acquire from reset at every 0.5 dB had extra gain
       changes from -40.5 to -34 dBm and -22 to -13.5 dBm at tt, -33.5 to -30 dBm and -15.5 to -12 dBm at
       ss_cold, and -40.5 to -30.5 dBm and -22 to -10 dBm at ff_hot, with at least 39, 39 and 23 of 40 bits
       (the 23 at -22 dBm at ff_hot); 40 of 40 with the code held elsewhere. model_levels (100 us through ten
       levels): at most 3, 2 and 2 errors in a 200-bit piece and up to 8, 6 and 8 extra gain changes at tt,
       ss_cold and ff_hot. model_step 0.820, 4.271 and 2.469 dB (missed at ss_cold and ff_hot)

make records on commit bd3cc3b
------------------------------

``make -k record-long-prbs record-hunting record-model`` and ``make -k record-tlo record-one-step record-hunt-mc
record-window-mc record-acquire record-drop`` ran at once on commit bd3cc3b (the design of its clean-clone CI,
extracted core), after ``make record-det-budget`` and ``make crossings`` (Crossings, below) on the same commit, with up to about 14
ngspice runs on the 8 cores. ``tools/model_records.tcl`` stopped after tt, because signoff sim exits 1 where the
model bench misses model_step (ss_cold), so the script now takes the bench's log as the test and its ss_cold and
ff_hot corners ran again with ``tclsh tools/model_records.tcl build/records/model ss_cold,ff_hot``.

.. list-table::
   :header-rows: 1

   * - Target
     - Result
   * - record-det-budget
     - passed: the detector's sigma between main and replica 2.37 mV at rest, 2.44 mV at -48 dBm and 2.64 mV at
       the lower tap at tt on the schematic, with a 68.87 mV step at -48 dBm (det_sigma, at most 3 mV); M12 and
       M13 give 1.49 to 1.66 mV each, the main follower M3 0.55 to 0.66 mV
   * - record-long-prbs
     - failed at ff_hot: 40, 40 and 39 of 40 bits at tt, ss_cold and ff_hot after 400 bits of prbs at -48 dBm, code
       0 held, no gain change. At ff_hot held lies 19 mV above zb for a 44 mV step at 10.25 us (mid at 25 % of the
       step) and zb moves from 79 to 85 mV through a run of ones; at tt and ss_cold mid lies at 39 and 46 % of
       the step
   * - record-hunting
     - passed its row with hunting: hi40's upper trip at ss_cold -35.52 dBm, and at -35.02 dBm 40 of 40 bits with
       the code held through the segment but 5 gain changes in the 10 us (4 more than the level needs)
   * - record-tlo
     - failed: in 3 of 30 samples (1, 19 and 25) below never fell, so the measure of the release found nothing
       and the sample gave no figure; of the other 27, 13 decoded 40 of 40 and 14 fewer (17 to 39), with the
       release from 1.16 to 2.29 us into the run
   * - record-one-step
     - failed: 28 of 30 samples stepped once to code 1 (24 of them with 40 of 40 bits, 4 with 27 to 29); samples 10
       and 15 ended at code 0 after 2 extra gain changes with 38 bits
   * - record-hunt-mc
     - failed: 15 of 30 samples gave a 40/20 dB margin, from -7.53 to -2.53 dB, and 5 a 20/0 dB margin, from
       -8.68 to -5.98 dB; the others found no lasting release of below (up40 from -40.1 to -35.3 dBm)
   * - record-window-mc
     - failed: in 27 samples held above zb at the below release had a mean of 37.9 mV and a sigma of 10.6 mV (12.3
       to 61.8 mV), and at the above trip 252.2 mV and 12.1 mV (214.6 to 269.4 mV), against 4 mV each (sample
       sigma over the 27, from the post logs); in samples 1, 19 and 25 below was clear where the ramp starts
   * - record-acquire
     - failed: from reset, 40 of 40 bits with the code held at every level except -37.4 dBm at tt (38 bits, 2
       extra gain changes, the code moving), -19.5 and -17.4 dBm at tt (23 bits each), -17.4 dBm at ss_cold (36
       bits), and -37.4, -17.4 and -14.2 dBm at ff_hot (29, 23 and 27 bits) with the code moving at -14.2 and
       -9 dBm at ff_hot (2 extra changes each); the same figures, level for level, as the runs on 2071a63 and
       9a39532 above
   * - record-drop
     - failed: drop_step_up 105, 107 and 75 bits at tt, ss_cold and ff_hot (at most 128, met, code 2 to 1) and
       drop_step_down 5, 10 and 0 bits (met, code 1 to 2); drop_0db (-9 to -19.5 dBm) and drop_20db (-17.4 to
       -39.5 dBm) gave 80 bits, the run's length, at every corner (missed); before the -17.4 dBm drop the code
       stood at 2, not at the 20 dB setting, at every corner, and after it at 1
   * - record-model
     - failed at every corner, in the window gap only. model_acquire from reset at every 0.5 dB: at tt 2 extra
       gain changes from -38 to -31 dBm (39 bits from -32 to -31 dBm) and from -19.5 to -11.5 dBm; at ss_cold
       from -31.5 to -28.5 dBm (39 bits) and -14 to -11 dBm, and the code moving at -33 dBm; at ff_hot from -36 to
       -28.5 dBm and -17.5 to -7.5 dBm, and 39 bits at -37.5 dBm; 40 of 40 with the code held elsewhere.
       model_levels (100 us through ten levels): at most 1 error in a 200-bit piece at every corner, with up to
       8 gain changes at -38 and -18 dBm at tt, 6 at -13 dBm at ss_cold, and 6 to 9 at -33, -18, -13 and -8 dBm
       at ff_hot

Crossings
---------

Each block's shortest bench ran once at four crossings of the specification's ranges, outside CI, through
``records/crossings.toml`` (``make crossings``).

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.98
     - 0
     - high
   * - ff_hot_lv
     - ff
     - 1.62
     - 70
     - low
   * - ss_passive_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_passive_high
     - ff
     - 1.98
     - 70
     - high

``make crossings`` runs agc_ac, det_law, ota_loop, agc_loop, startup, slicer and rect_loop at these four
corners. The table is from ``signoff sim records/crossings.toml agc_ac det_law ota_loop agc_loop startup slicer
rect_loop --corner ss_cold_hv,ff_hot_lv,ss_passive_low,ff_passive_high --samples 0 -j 2 --out
build/records/crossings`` (the target's command with two cores) on commit 44fdb0d, schematic. Every row that these
benches carry was met at every crossing. agc_ac and det_law carry no row and are listed for their figures.

.. list-table:: Crossings, schematic, commit 44fdb0d
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_hv
     - ff_hot_lv
     - ss_passive_low
     - ff_passive_high
   * - phase margin, lowest of the hold (slow and fast) and ota_buf, deg (ota_loop, ota_pm at least 60)
     - 73.6
     - 72.7
     - 76.4
     - 75.4
   * - hold offset slow at -48 dBm, fast at -48 dBm, mV (ota_loop)
     - -0.99, 2.03
     - -2.00, 1.80
     - -1.16, 3.38
     - -1.76, 1.99
   * - AGC offset loops, lowest phase margin, deg (agc_loop, agc_loop_pm at least 60)
     - 77.6
     - 81.8
     - 79.0
     - 80.8
   * - bias start-up after the supply ramp, us (startup, at most 2)
     - 0.57
     - 0.57
     - 0.60
     - 0.56
   * - slicer delay at 0.1 and 0.65 V common mode, ns (slicer, at most 3)
     - 2.08, 2.38
     - 2.44, 1.89
     - 1.80, 2.12
     - 2.89, 2.24
   * - slicer supply, uA (slicer, at most 150)
     - 87.7
     - 122.3
     - 103.9
     - 101.4
   * - rectifier bias loop phase margin, deg (rect_loop, at least 60)
     - 104.9
     - 92.2
     - 112.0
     - 78.9
   * - gain steps of stage 1 and stage 2, dB (agc_ac)
     - 21.3, 20.9
     - 16.6, 16.7
     - 18.1, 18.6
     - 20.7, 20.6
   * - chain gain at 40 dB and 0 dB, dB (agc_ac)
     - 36.3, -5.9
     - 33.1, -0.3
     - 34.2, -2.5
     - 34.8, -6.6
   * - zb at rest, V (det_law)
     - 0.068
     - 0.050
     - 0.041
     - 0.082

The gain step falls to 16.6 dB at ff_hot_lv, where the stages' high gain drops with the low supply and the low
setting's loss shrinks. The slicer's delay at the low common mode comes closest to its bound at ff_passive_high
(2.89 ns of 3).

``make crossings`` on commit ae387ed (the resized rectifier with the doubled follower sink, and ota_hold with twice
the fast-mode currents) again met every row at every crossing: the lowest ota_pm was 68.1 deg (ff_passive_high), the
lowest agc_loop_pm 77.6 deg (ss_cold_hv), start-up 0.56 to 0.60 us, the slicer delays 1.80 to 2.89 ns at the low
common mode and 1.89 to 2.38 ns at the high one, the slicer supply 87.7 to 122.3 uA, and rect_loop_pm 83.2 to
105.6 deg.

``make crossings`` on commit bd3cc3b (the same circuits, with the wire-load estimates of rect.sch and pkdet.sch
set to the extracted wiring) met every row at every crossing again: the lowest ota_pm was 68.1 deg
(ff_passive_high), the lowest agc_loop_pm 77.6 deg (ss_cold_hv), start-up 0.56 to 0.60 us, the slicer delays 1.80
to 2.89 ns at the low common mode and 1.89 to 2.38 ns at the high one, the slicer supply 87.7 to 122.3 uA, and
rect_loop_pm 78.1 deg at ss_cold_hv, 100.4 at ff_hot_lv, 102.4 at ss_passive_low and 97.4 at ff_passive_high.
agc_ac gave gain steps of 16.66 and 16.78 dB a stage at ff_hot_lv and 18.10 to 21.21 dB at the other crossings.

``make crossings`` on commit b72675d (the rectifier outputs and their gate-bias diode at L = 0.25 um, R9 and
R17 shortened, pkdet's C2 and ota_hold's fast tail enlarged) met every row at every crossing: the lowest ota_pm was
64.7 deg (ff_passive_high), the lowest agc_loop_pm 77.6 deg (ss_cold_hv), start-up 0.56 to 0.60 us, the slicer
delays 1.80 to 2.89 ns at the low common mode and 1.89 to 2.38 ns at the high one, the slicer supply 87.7 to 122.3
uA, and rect_loop_pm 80.3 deg at ss_cold_hv, 88.5 at ff_hot_lv, 83.9 at ss_passive_low and 73.3 at
ff_passive_high. The run took 51 s.

Chain runs at the corners
-------------------------

The figures below come from one ``signoff sim signoff/ook.toml`` run of every bench at its rows' corners with
``--samples 0`` (so the offset row's mismatch samples were not run there), on
the schematic of the design that this file was committed with. The hunt bench's 20/0 dB search was stopped before
it finished, so only the 40/20 dB pair has figures.

.. list-table:: acquire from reset: bits right of 40, final code and extra gain changes
   :header-rows: 1

   * - Level (dBm)
     - tt
     - ss_cold
     - ff_hot
   * - -48
     - 40, code 0, 0 extra
     - 40, code 0, 0 extra
     - 40, code 0, 0 extra
   * - -47
     - 40, code 0, 0 extra
     - 40, code 0, 0 extra
     - 40, code 0, 0 extra
   * - -42.2
     - 40, code 0, 0 extra
     - 40, code 0, 0 extra
     - 40, code 0, 0 extra
   * - -39.5
     - 40, code 0, 0 extra
     - 40, code 0, 0 extra
     - 40, code 0, 0 extra
   * - -37.4
     - 39, code 0, 2 extra
     - 40, code 0, 0 extra
     - 40, code 0, 0 extra
   * - -28.5
     - 40, code 1, 0 extra
     - 40, code 1, 0 extra
     - 38, code 0, 2 extra
   * - -19.5
     - 36, code 2, 0 extra
     - 40, code 1, 0 extra
     - 40, code 1, 0 extra
   * - -17.4
     - 39, code 2, 0 extra
     - 40, code 2, 0 extra
     - 40, code 2, 0 extra
   * - -14.2
     - 39, code 1, 2 extra
     - 40, code 2, 0 extra
     - 40, code 2, 0 extra
   * - -9
     - 40, code 2, 0 extra
     - 40, code 2, 0 extra
     - 40, code 2, 0 extra
   * - -8
     - 40, code 2, 0 extra
     - 40, code 2, 0 extra
     - 40, code 2, 0 extra

The misses are the window gap: -37.4 and -14.2 dBm at tt and -28.5 dBm at ff_hot step down and back up, and at
-17.4 and -19.5 dBm at tt held settles 1.4 to 1.6 times the one level and the data slicer loses a few bits.

.. list-table:: Other chain and block figures
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - bits right of 40 at -48 dBm (prbs48)
     - 40
     - 40
     - 40
   * - det step at -48 dBm, mV (prbs48)
     - 78.0
     - 61.1
     - 51.1
   * - zb peak-to-peak over the step (prbs48)
     - 0.031
     - 0.011
     - 0.091
   * - supply current, mA (prbs48)
     - 3.67
     - 2.89
     - 4.88
   * - bits to the final code after the -48 to -8 dBm step (agcstep)
     - 11
     - 17
     - 11
   * - bits right of 40 after the step (agcstep)
     - 40
     - 40
     - 40
   * - upper trip at 40 dB, dBm (hi40)
     - -37.05
     - -34.25
     - -34.99
   * - fall to 30 % of the step, ns (hi40)
     - 8.75
     - 10.84
     - 7.19
   * - lower release at 20 dB, dBm (ripple)
     - -33.97
     - -33.28
     - -31.43
   * - ripple over the step (ripple)
     - 0.111
     - 0.060
     - 0.203
   * - upper trip at 40 dB and lower release at 20 dB, dBm (hunt)
     - -37.89, -34.00
     - -35.52, -33.31
     - -36.70, -31.46
   * - hunt margin of the 40/20 dB pair, dB (hunt)
     - -3.89
     - -2.20
     - -5.24
   * - phase margin, deg: hold slow and fast at -48 dBm and T_lo, ota_buf (ota_loop)
     - 77.3, 78.7, 76.4, 78.2, 75.7
     - 73.7, 74.4, 76.9, 78.0, 82.9
     - 78.4, 81.0, 77.6, 80.8, 71.0
   * - rectifier bias loop phase margin, deg (rect_loop)
     - 109.7
     - 108.7
     - 71.0
   * - slicer delay at 10 mV overdrive, 0.1 and 0.65 V common mode, ns (slicer)
     - 1.91, 2.14
     - 2.26, 2.66
     - 2.36, 1.78
   * - bias start-up after the supply ramp, us (startup)
     - 0.57
     - 0.60
     - 0.56
   * - bits right of 40 at -54 dBm (prbs54, tt only)
     - 40
     - not run
     - not run

.. list-table:: drop: bits from the level change until 40 bits in a row decode right (the run's length when never)
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - -9 to -19.5 dBm, within the 0 dB setting (drop_0db)
     - 80, steps up
     - 10
     - 80, steps up
   * - -17.4 to -39.5 dBm (drop_20db); -17.4 dBm settles at the 0 dB setting
     - 80
     - 80
     - 80
   * - -8 to -30 dBm through a step up (drop_step_up)
     - 105
     - 105
     - 51
   * - -30 to -8 dBm through a step down (drop_step_down)
     - 5
     - 9
     - 14

The drop rows are from ``signoff sim signoff/ook.toml drop --corner tt --samples 0 -j 4`` and the same at
ss_cold and ff_hot, on commit 44fdb0d, where the data-low release stays off while below is asserted. Before that
change drop_step_up gave 160 (no step up) at every corner and drop_0db gave 23, 10 and 80. At -19.5 dBm the 0 dB
setting's det step lies under its lower tap at tt and ff_hot, so below now persists and the gain steps up.

The 20/0 dB pair of the hunt bench (``signoff sim signoff/ook.toml hunt --corner tt --samples 0 -j 1``, commit
44fdb0d) gave an upper trip of -19.28 dBm at the 20 dB setting and a lower release of -12.22 dBm at the 0 dB
setting, a hunt margin of -7.06 dB. Its 40/20 dB pair in the same run gave -3.89 dB, as before.

Layout checks
-------------

``make layout`` on commit 0be18f4 wrote three sub-blocks of the core as top cells of their own, and each was
checked with ``signoff run build/priv/CELL.toml --only drc,lvs``, where ``build/priv/CELL.toml`` (not committed)
holds ``kind = "analog"``, ``kit = "sky130"`` and a library of that one cell with ``layout =
"build/layout/{cell}.gds"`` and ``schematic = "build/layout/{cell}.spice"`` (the LVS netlists that make writes).
Antenna and density rules were not run. ota_hold was added on commit e60a554 and checked the same way, and the
other three passed again on that commit. The assembly of ook_core is not drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - DRC (Magic and KLayout)
     - LVS
     - Area (um2)
   * - ook_det
     - rect, main detector xdet, replica xrep
     - passed
     - passed
     - 33495
   * - ota_buf
     - zero-level buffer
     - passed
     - passed (22 devices)
     - 3354
   * - ota_hold
     - hold OTA: both stages, bias, logic, Miller and timing capacitors
     - passed
     - passed (86 devices)
     - 27892
   * - ook_passives
     - hold, mid and zb capacitors, divider, ladder, bleed, zb resistor, clr, bleed and mid switches
     - passed
     - passed (14 devices)
     - 12122

``make layout`` on commit 8a4c80e also wrote ook_core from the three blocks, since ota_hold is not drawn. It was
checked the same way against a schematic written by ``layout/block_netlist.tcl`` from every instance of ook_core
but xhold, whose ports are those of ook_core and bleed_on, with the core drawn by the same ``draw_core`` call and
bleed_on labelled as a port as well (neither committed). DRC passed in Magic and KLayout, LVS matched 99 devices
and 19 ports, and the area was 63100 um2. The three blocks passed again on their own, with the areas above.

On commit 5c67a00 the whole core is drawn: ``make layout`` writes the four blocks and ook_core, which places
them. ``signoff run signoff/ook_core.toml --only drc,lvs,pex,faults`` passed every check: DRC in Magic and
KLayout, LVS of ook_core against ``build/lvs/ook_core.spice``, the extraction, and the planted layout fault
(``tests/faults/det_sink_finger_moved.patch``, which fails LVS). ook_core measures 1.1829e+05 um2. The four blocks
passed again on their own through ``build/priv/CELL.toml``, with ook_det now 35451 um2 after its rectifier was
redrawn with local wiring and the other three as in the table.

Extracted core while the layout changed
---------------------------------------

Each run below used ``signoff sim`` with the core extracted by signoff (parasitic capacitance only), on the
commit named. The -48 dBm step is the det step of prbs48; every run decoded 40 of 40 bits.

.. list-table::
   :header-rows: 1

   * - Commit
     - Command
     - Result
   * - db633e0 (first assembly)
     - ``signoff sim signoff/ook.toml prbs48 --corner tt``
     - step 10.9 mV (79.2 mV on the schematic), a48_mv 53.2, zb_pp_ratio 0.097 (missed)
   * - db633e0
     - ``signoff sim signoff/ook_core.toml core --corner tt``
     - above never tripped on the ramp to -3.6 dB, so no fall figure
   * - 74e6cda (rectifier on local tracks)
     - ``signoff sim signoff/ook.toml prbs48`` at tt, ss_cold and ff_hot
     - steps 37.4, 27.7 and 23.3 mV, zb_pp_ratio 0.054, 0.047 and 0.066 (tt and ff_hot missed)
   * - 5c67a00 (input and detector tracks apart)
     - ``signoff sim`` of every bench of ``signoff/ook.toml`` and the core bench, stopped during drop
     - zb_pp_ratio 0.045, 0.039 and 0.053 (ff_hot missed); fall_hi40 11.48 ns at tt and 9.21 at ff_hot, no
       trip at ss_cold on the ramp to -31 dBm; core_fall 10.29, 13.11 and 8.14 ns (ss_cold missed); agcstep
       12, 20 and 11 bits; ripple_ratio 0.030, 0.013 and 0.062
   * - e5aaca8 (hi40 ramp to -26 dBm)
     - ``signoff sim signoff/ook.toml hi40 --corner ss_cold``
     - trip -29.5 dBm, fall_hi40 14.59 ns (missed)
   * - f5009a4 (detector capacitors less the wiring)
     - ``signoff sim signoff/ook_core.toml core --corner ss_cold``
     - core_fall 9.07 ns

Detector cluster
----------------

ook_det was redrawn as the cluster of ``doc/design_notes.rst`` (Floorplan of the detector). On commit 585d855
``make layout`` and ``make extracted`` ran, and these checks passed: ``signoff run build/priv/ook_det.toml --only
drc,lvs`` (DRC in Magic and KLayout, LVS of 72 devices and 36 nets, ``ook_det.area_um2=20658``) and ``signoff run
signoff/ook_core.toml --only drc,lvs,pex,faults`` (``ook_core.area_um2=93867``), where the planted fault
``tests/faults/det_sink_finger_moved.patch`` failed LVS as it must. Antenna and density rules were not run. The
fault was also applied by hand with ``patch -p1`` to a copy of the project's files in ``build/scratch``, where
``make layout`` and ``signoff run signoff/ook_core.toml --only lvs`` failed LVS with xdet/hold and xrep/hold
unmatched.

The chain's -48 dBm step on the extracted core, ``signoff sim signoff/ook.toml prbs48 --corner CORNER --out
build/sim_prbs48`` (``build/sim_prbs48_CORNER`` for the other corners) on commit 585d855:

.. list-table::
   :header-rows: 1

   * - Corner
     - step_mv
     - a48_mv
     - zb_pp_ratio
     - correct_bits
     - step_mv before (CI of c163ef9)
   * - tt
     - 68.33
     - 68.18
     - 0.0064
     - 40
     - 39.2
   * - ss_cold
     - 52.64
     - 58.98
     - 0.0061
     - 40
     - 29.3
   * - ff_hot
     - 41.66
     - 63.90
     - 0.0109
     - 40
     - 23.9

The schematic gives 79.2, 61.8 and 52.6 mV (prbs48 on commit 4de53de). The steps on the way, all prbs48 at tt on
the extracted core:

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - step_mv
     - a48_mv
   * - 4049892
     - first cluster, inputs at the block's bottom
     - 57.69
     - 61.07
   * - dd04dbe
     - cluster turned upside down, inputs at the top edge
     - 67.52
     - 68.23
   * - 585d855
     - R9 and R12 beside the drivers' gates, sinks' bias line off rect
     - 68.33
     - 68.18

The ripple bench on the same core, ``signoff sim signoff/ook.toml ripple --corner CORNER --out
build/sim_ripple_CORNER`` on commit 585d855, gave ripple_ratio 0.1622, 0.0989 and 0.2618 at tt, ss_cold and
ff_hot against 0.25, where the CI of c163ef9 gave 0.078, 0.042 and 0.212 (``doc/design_notes.rst``, Detector
ripple after the redraw).

Three runs of prbs48 at tt had wiring capacitors taken out of ``build/extracted/ook_core.merged.spice`` by hand,
and the file was restored after each. On commit 4049892, without the capacitors on inp and inn other than those
to gp and gn, the step was 68.29 mV (a48_mv 68.68). On commit dd04dbe, without the capacitors on rect and
rect_idle, it was 74.53 mV, and without those on gp, gn, go, goi, dp and dn other than those to inp, inn, dp, go,
goi and vdd, 81.46 mV.

The resized rectifier of commit f3c5949 (``doc/design_notes.rst``, Attempts at the detector's sigma) was drawn
into the cluster on commit 6f36eec, with C3 at 48 by 48 um on the main side and M28 and M29 under it. ``make
all`` ran, and ``signoff run build/priv/ook_det.toml --only drc,lvs`` (LVS of 74 devices and 37 nets,
``ook_det.area_um2=37230``) and ``signoff run signoff/ook_core.toml --only drc,lvs``
(``ook_core.area_um2=1.0697e+05``) passed. pex and the planted fault were not run through signoff. The fault
patch was refreshed for the moved lines on commit c0d777e, and applied by hand with ``patch -p1`` in a scratch
worktree of commit 6f36eec, where ``make netlists lvs layout`` and ``signoff run signoff/ook_core.toml --only
lvs`` failed LVS with xdet/hold and xrep/hold unmatched. prbs48 on the extracted core, ``signoff sim
signoff/ook.toml prbs48 --corner CORNER --out build/sim_prbs48`` (``build/sim_prbs48_ss`` and
``build/sim_prbs48_ff`` for the other corners), ran at tt on commit 6f36eec and at ss_cold and ff_hot on commit
c0d777e, which changes only the fault patch:

.. list-table::
   :header-rows: 1

   * - Corner
     - step_mv
     - a48_mv
     - zb_pp_ratio
     - correct_bits
     - idd_ma
     - step_mv with the first-cut rectifier (585d855)
   * - tt
     - 74.94
     - 67.81
     - 0.0172
     - 40
     - 4.22
     - 68.33
   * - ss_cold
     - 60.22
     - 58.67
     - 0.0142
     - 40
     - 3.37
     - 52.64
   * - ff_hot
     - 39.92
     - 63.71
     - 0.1781
     - 40
     - 5.57
     - 41.66

The step rose by 6.6 mV at tt and 7.6 mV at ss_cold and fell by 1.7 mV at ff_hot. zb_pp_ratio at ff_hot is
0.1781 against the 0.05 of row zb_ripple and 0.0109 with the first-cut rectifier. The extracted core holds no
wiring capacitance above 0.3 fF between a main net of the rectifier or detector and a replica net, and the
cause was not looked into further.

Netlists each bench simulates
-----------------------------

The ``cells.spice`` of each bench's run folder (``signoff sim`` of every bench on commit f5009a4, tt) holds these
subcircuits. The chain benches take ook_core as extracted by Magic from the layout, and the block benches take the
leaf schematics. Since ``make extracted`` was added, the chain benches of ``signoff/ook.toml`` take that extraction with its
parallel fingers merged (``make extracted``, ``tools/merge_parallel.tcl``): 137 transistors in place of 336, of which
42 had all four terminals on one net, with every wiring capacitor kept. prbs48 at tt on it (``signoff sim
signoff/ook.toml prbs48 --corner tt``) gave the CI's figures of da2b06d to every printed digit: step_mv 39.2495,
idd 3.67282 mA, zb_pp_ratio 0.0389 and 40 bits. Over 40 seeds with mismatch on, one 10 um finger with mult=4 and m=4
gave a drain current sigma of 2.67 uA against 2.55 uA for four separate fingers in parallel, the same within the
spread of 40 samples. Four copies of a 0.35 us cut of prbs48 of each netlist, run at once, took 57 to 73 s each
with the merged core against 87 to 104 s with the fingers apart. ``signoff/ook_core.toml`` runs Magic's own
extraction for its checks, and its core bench now takes the merged netlist too (CI load: the core bench on the
merged core).

.. list-table::
   :header-rows: 1

   * - Benches
     - Netlists in cells.spice
   * - prbs48, prbs54, agcstep, hi40, ripple, offset, hunt, acquire, drop
     - ook_core extracted; agc_stage1, agc_stage2, slicer and bias schematics
   * - core (``signoff/ook_core.toml``)
     - ook_core extracted; the deck adds the slicer and bias schematics
   * - ota_loop
     - ota_hold and ota_buf schematics
   * - det_law, rect_loop
     - rect, pkdet and ota_buf schematics
   * - agc_loop, agc_ac
     - agc_stage1, agc_stage2, rect, pkdet and bias schematics
   * - slicer
     - slicer and bias schematics
   * - startup
     - bias schematic

Hold settling and data without a carrier
----------------------------------------

Each run below is one ``signoff sim signoff/ook.toml BENCH --corner CORNER`` on the extracted core (the chain
benches' own netlist), one bench and one corner at a time. The runs on commit 56931fa have the threshold floor,
and those on commit 9292a34 also have vcas switched by tg inside ota_hold, drawn and extracted, with LVS clean
(``signoff run signoff/ook_core.toml --only lvs``). prbs48 on aebc032, before both, gave 40 of 40 bits at tt with
data high for 130 ns before the carrier (two runs of data between 100 and 200 ns).

.. list-table:: prbs48 (40 bits right at every run)
   :header-rows: 1

   * - Commit, corner
     - idle_edges
     - mid over the step (%)
     - zb_pp_ratio
     - Supply (mA)
   * - 56931fa, tt
     - 0
     - 35.2 to 42.2
     - 0.0380
     - 3.717
   * - 56931fa, ss_cold
     - 0
     - 33.1 to 44.2
     - 0.0340
     - 2.925
   * - 56931fa, ff_hot
     - 0
     - 37.1 to 46.1
     - 0.0587
     - 4.925
   * - 9292a34, tt
     - 0
     - 43.9 to 50.8
     - 0.0378
     - 3.711
   * - 9292a34, ss_cold
     - 0
     - 43.6 to 54.7
     - 0.0325
     - 2.924
   * - 9292a34, ff_hot
     - 0
     - 56.3 to 62.4
     - 0.0552
     - 4.923

mid is read from 0.5 us after fast mode falls to the end of the segment. prbs54 at tt decoded 40 of 40 bits with an
11.1 mV step and idle_edges = 0 on 5e0f57e (the floor alone) and on 9292a34.

.. list-table:: hold bench: held less det's one level when fast mode ends, and held's largest move in the next
   100 ns, both over the step (%)
   :header-rows: 1

   * - Level, setting
     - tt
     - ss_cold
     - ff_hot
   * - -48 dBm, 40 dB, 56931fa
     - -17.9, 18.0
     - -36.3, 11.4
     - -3.6, 30.1
   * - -30 dBm, 20 dB, 56931fa
     - -18.1, 18.9
     - -36.8, 10.6
     - 0.5, 32.3
   * - -8.8 dBm, 0 dB, 56931fa
     - -18.9, 18.5
     - -34.7, 8.3
     - 8.2, 35.8
   * - -48 dBm, 40 dB, 9292a34
     - -17.9, 15.1
     - -36.3, 19.6
     - -3.6, 42.4
   * - -30 dBm, 20 dB, 9292a34
     - -18.0, 16.1
     - -36.7, 19.1
     - 0.6, 46.0
   * - -8.8 dBm, 0 dB, 9292a34
     - -18.8, 15.7
     - -34.7, 16.5
     - 8.3, 51.5
   * - -48 dBm, 40 dB, 8783e82
     - -15.0, 9.7
     - -33.7, 17.7
     - -13.1, 29.9
   * - -30 dBm, 20 dB, 8783e82
     - -16.3, 10.8
     - -33.2, 17.4
     - -13.6, 30.6
   * - -8.8 dBm, 0 dB, 8783e82
     - -17.8, 11.6
     - -29.9, 14.7
     - -9.1, 36.0

The -48 dBm det step in the hold bench is 41.0, 30.7 and 24.5 mV at tt, ss_cold and ff_hot. On 56931fa at tt the
20 dB setting gave 16.1 mV at -34 dBm, 35.8 mV at -30 dBm and 62.5 mV at -27 dBm, and the 0 dB setting 17.9 mV at
-12.2 dBm, 34.2 mV at -9 dBm and 41.7 mV at -8 dBm, from which the rows' levels were taken. Each hold run
(0.6 us) took 50 to 60 s of one core at tt, and a corner needs three, because hold_kick_m48 shares the -48 dBm run.

On 8783e82, which adds the detector cluster and the resized rectifier, the -48 dBm step is 72.8, 54.5 and 39.7 mV
at tt, ss_cold and ff_hot, and the -30 and -8.8 dBm steps are 65.2 and 59.3 mV at tt, 57.7 and 75.1 mV at
ss_cold and 35.4 and 29.3 mV at ff_hot, so the rows' levels no longer give steps equal to the lower tap. A corner
took 68 s with the three levels run side by side (``signoff sim signoff/ook.toml hold --corner tt``, and
``-j 2`` at ss_cold and ff_hot).

The hold window timed from the rise of data (``doc/design_notes.rst``) was run on the schematic core with
``signoff sim signoff/ook.toml hold --schematic -j 2`` on 8783e82 with the change not committed:

.. list-table:: hold bench with the timed window and three times the fast currents, schematic core: held less
   det's one level when fast mode ends, and held's largest move in the next 100 ns, both over the step (%)
   :header-rows: 1

   * - Level, setting
     - tt
     - ss_cold
     - ff_hot
   * - -48 dBm, 40 dB
     - -4.25, 5.97
     - -13.85, 13.27
     - -36.39, 22.98
   * - -30 dBm, 20 dB
     - -4.95, 5.74
     - -13.87, 13.07
     - -40.29, 24.62
   * - -8.8 dBm, 0 dB
     - -6.10, 5.26
     - -13.95, 12.22
     - -47.43, 26.80

With the fast currents unchanged the same bench gave -60.02, -61.95 and -63.51 % at tt. ``signoff sim
signoff/ook.toml ota_loop`` with the timer node of each copy held at vdd gave a lowest ota_pm of 66.6, 65.5 and
68.1 deg at tt, ss_cold and ff_hot with fold sinks of 22.5 uA, and plain ngspice runs of the same deck gave 65.8
and 64.3 deg at tt and ss_cold with the 18.75 uA sinks of the table. The unchanged ota_hold gives 74.2 deg at tt
in the same deck. None of it was drawn.

The fast currents were then doubled and drawn (``doc/design_notes.rst``, Fast loop too slow to land), after a
first cut at three times. ``make all`` and ``signoff run signoff/ook_core.toml --only drc,lvs`` passed on both
commits, with ook_core at 106,760 um2 on aa62acd and 106,970 um2 on 596c868. The hold runs are ``signoff sim
signoff/ook.toml hold`` on the extracted core, one corner at a time with ``-j 2`` (``-j 1`` at tt on aa62acd).

.. list-table:: hold bench with larger fast currents, extracted core: held less det's one level when fast mode
   ends, and held's largest move in the next 100 ns, both over the step (%)
   :header-rows: 1

   * - Level, setting, commit
     - tt
     - ss_cold
     - ff_hot
   * - -48 dBm, 40 dB, aa62acd (three times)
     - -1.75, 12.97
     - -8.89, 10.64
     - 21.78, 53.82
   * - -30 dBm, 20 dB, aa62acd
     - -1.23, 13.26
     - -9.36, 9.98
     - 18.58, 46.26
   * - -8.8 dBm, 0 dB, aa62acd
     - -0.59, 13.42
     - -10.55, 7.98
     - 23.95, 50.86
   * - -48 dBm, 40 dB, 596c868 (twice)
     - -2.74, 11.09
     - -13.24, 12.31
     - 13.34, 39.32
   * - -30 dBm, 20 dB, 596c868
     - -2.37, 10.98
     - -13.51, 11.64
     - 15.60, 41.06
   * - -8.8 dBm, 0 dB, 596c868
     - -2.63, 10.53
     - -13.99, 9.48
     - 20.54, 44.82

The -48 dBm step in these runs is 72.3, 54.0 and 38.6 mV on 596c868. Fold sinks of 22.5 uA with the three times
tail gave +26.1 % and 43.5 % at ff_hot at -48 dBm, so the sinks' ratio to the tail does not set the overshoot.
``signoff sim signoff/ook.toml ota_loop`` on 596c868 gave a lowest ota_pm of 69.5, 69.0 and 70.8 deg at tt,
ss_cold and ff_hot (65.9, 65.1 and 67.2 deg on aa62acd), with fast offsets of 0.78 and 1.37 mV at tt, 1.83 and
2.51 mV at ss_cold and 0.55 and 1.18 mV at ff_hot at the -48 dBm and T_lo levels.

prbs48 (``signoff sim signoff/ook.toml prbs48 --corner CORNER`` on 596c868, extracted core) decoded 40 of 40 bits
at every corner with idle_edges = 0. mid lay at 44.0 to 48.3 % of the step at tt, 38.4 to 45.5 % at ss_cold and
41.1 to 57.6 % at ff_hot, zb_pp_ratio was 0.0182, 0.0148 and 0.1782, and the supply 4.270, 3.400 and 5.654 mA.
The same bench on 8783e82 at tt gave 40 bits, idle_edges = 0, mid at 42.4 to 47.5 %, zb_pp_ratio 0.0182 and 4.270 mA,
so the larger fast currents leave the supply where it was.

The offset bench (``signoff sim signoff/ook.toml offset --corner tt --samples 3 -j 1`` on 596c868) gave
idle_edges = 0 in all three samples. Sample 2 gave an offset of -0.190 of the 82.6 mV step with held 14.6 mV under
det and hold_drift_mv_us 2.374, and sample 3 -0.003 of the 73.1 mV step with held 9.6 mV over det and -0.495. In
sample 1 mid did not settle (hold_drift_mv_us 2.518), so its post printed no offset. In sample 2 held rose to
137 mV by 0.5 us of simulated time against det's 146.5 mV, fell to 130 mV by 0.6 us, and then stayed between
129.6 and 133.8 mV to the end of the burst at 3.3 us.

The offset bench with ``--samples 2 -j 1`` at tt on 9292a34 gave one settled sample (offset 0.502 of the 29.3 mV
step, held 19.3 mV under det, hold_drift_mv_us 0.672, idle_edges 0) and one whose mid did not settle (its post
printed hold_drift_mv_us 3.534 and idle_edges 0 before it stopped). The same bench with a 2 us burst on 56931fa
stopped in both samples that ran, one with det's one level and one with mid not settled (hold_drift_mv_us 4.507
and 0.743); a third sample was stopped by hand to keep the run on two cores.

The other chain benches whose rows the floor and the tg change could move were run once at tt on 9292a34:
agcstep settled in 12 bits with 40 of 40 bits after the step, hi40 decoded 40 bits with a fall of 8.70 ns (8.47 ns
in the CI of c163ef9), ripple gave 0.071, and acquire decoded 40 of 40 bits with the code held at -48 and
-19.5 dBm (``--at level_dbm=-48,-19.5``). In that acquire run at -48 dBm fast mode ended at 458 ns with held
98.6 mV above ground, and held moved by at most 7.5 mV (19 % of the step) in the next 100 ns. ota_loop gave
74.1 deg as before, and ``signoff run signoff/ook_core.toml --only drc`` and ``--only lvs`` passed on the drawn
change. The other benches, and these at ss_cold and ff_hot, were not rerun.

CI on commit c163ef9
--------------------

A clean-clone ``.ci/run`` with an empty HOME exited 0 after 5563 s (``ci time: 5559 s``) with nothing else running
on the machine: 226 measurement tests passed, ``signoff/ook.toml`` ended SIGNOFF OPEN (spec 28 of 36 items in
4747 s with every failing item under a row of ``signoff/pending``, faults 3 of 3, the planted diode fault now
failing model_m_diode) and ``signoff/ook_core.toml`` ended SIGNOFF PASS (DRC, LVS, pex, core_fall 7.25, 9.07 and
5.90 ns at tt, ss_cold and ff_hot, and the planted layout fault). It is the first CI with the merged core, 70 ps
steps and the shorter offset bench. Its figures equal those of the CI of da2b06d wherever both have them: prbs48
step 39.2495, 29.2988 and 23.8907 mV and zb_pp_ratio 0.0389, 0.0332 and 0.0528; agcstep 12, 20 and 11 bits; hi40
fall 8.473, 10.661 and 6.977 ns; ripple 0.0783, 0.0418 and 0.2115; acquire 40 of 40 at every level at tt and ss_cold
and at ff_hot 23 bits at -14.2 dBm, 38 at -28.5 dBm and 39 at -9 and -8 dBm with the code moving; drop_step_up 51,
105 and 43 bits, drop_step_down 0, 5 and 0, drop_0db and drop_20db 80 at every corner; the hunt bench printed no
margin. The offset bench gave a figure in 2 of 30 samples (-0.054 and -0.206 of the step): 27 stopped with mid not
settled and one (sample 9) with data not falling on the linear fall. An earlier clean-clone run of commit 477a7f6
(70 ps and the shorter offset bench, fingers apart) was stopped after 54 minutes, when its offset samples were taking
about 720 s each against about 350 s with the merged core.

Acquisition and drops on commit 2071a63
---------------------------------------

``make record-acquire`` and ``make record-drop`` ran at once on commit 2071a63 (the circuits of d6937a6, extracted
core), so sixteen ngspice runs shared the 8 cores. The acquire target was stopped after about 45 minutes with the
runs at ff_hot from -42.2 to -8 dBm and at -30 dBm unfinished, and the three drop_step_up runs (160 bits after the
drop) hit the bench's 30-minute time-out under that load, so they gave no value.

.. list-table:: acquire, bits right of the segment (extra gain changes where not 0)
   :header-rows: 1

   * - Level (dBm)
     - tt
     - ss_cold
     - ff_hot
   * - -48, -47
     - 40, 40
     - 40, 40
     - 40, 40
   * - -42.2, -39.5
     - 40, 40
     - 40, 40
     - not finished
   * - -37.4
     - 38 (2 extra, code moves in the segment)
     - 40
     - not finished
   * - -28.5
     - 40
     - 40
     - not finished
   * - -19.5, -17.4
     - 23, 23
     - 40, 36
     - not finished
   * - -14.2, -9, -8
     - 40, 40, 40
     - 40, 40, 40
     - not finished

The drops gave drop_step_down 5, 10 and 0 bits at tt, ss_cold and ff_hot (met), and 80 bits, the run's length, for
drop_0db and drop_20db at every corner (missed, as in the CI of f3d72ae).

Acquisition at ff_hot and drop_step_up on commit 9a39532
--------------------------------------------------------

The runs that the section above left unfinished were run again on commit 9a39532, whose chain (ook_afe, ook_rx,
the merged extracted core and the schematics of the AGC stages, slicers and bias) is that of 2071a63, each set
alone on the machine: ``signoff sim records/records.toml acquire --corner ff_hot --samples 0 -j 5 --out
build/records/acquire_ff`` (11 levels, about 10 minutes) beside ``signoff sim records/records.toml drop --corner
tt,ss_cold,ff_hot --at level_dbm=-8 --at drop_dbm=-30 --at after_bits=160 --out build/records/drop_up`` (the point
of drop_step_up).

.. list-table:: acquire at ff_hot, from reset
   :header-rows: 1

   * - Level (dBm)
     - correct_bits
     - final_code
     - gain_changes, extra_changes
     - code_holds
   * - -48, -47, -42.2, -39.5
     - 40
     - 0
     - 0, 0
     - 1
   * - -37.4
     - 29
     - 1
     - 1, 0
     - 1
   * - -28.5, -19.5
     - 40
     - 1
     - 1, 0
     - 1
   * - -17.4
     - 23
     - 2
     - 2, 0
     - 1
   * - -14.2
     - 27
     - 1
     - 3, 2
     - 0
   * - -9
     - 40
     - 1
     - 3, 2
     - 0
   * - -8
     - 40
     - 2
     - 2, 0
     - 1

acquire_bits misses at -37.4, -17.4 and -14.2 dBm and the code moves at -14.2 and -9 dBm, as at tt and ss_cold
near the settings' edges. The waveforms at -14.2 and -9 dBm show the AGC window: the controller steps to the 0 dB
setting at 458 ns, held settles 25 to 30 mV above zb there, under tap_lo, and below persists for its 2 us, so the
code falls back to the 20 dB setting at 2783 ns, inside the segment; at -17.4 dBm the same release comes at
2858 ns. These are the misses of the window (agc_window in ``signoff/pending``), on which no attempt was spent here.

drop_step_up gave 105, 107 and 75 bits at tt, ss_cold and ff_hot (at most 128, met), each with the code going from
2 to 1. The same command printed drop_0db, drop_20db and drop_step_down against these runs, because ``--at`` sets
the point of every row; those three figures are not the rows' own and are left out.

CI load: the core bench on the merged core
-----------------------------------------

``signoff/ook_core.toml`` took about 1,050 s in the CI of d6937a6, nearly all of it the core bench on signoff's
own extraction of the core (336 transistors, 48 of them shorted dummies). It now simulates the merged netlist of
``make extracted``, as the chain benches of ``signoff/ook.toml`` do, and the ramp of the core and hi40 benches ends
at the step where above trips (``stop when``), where the rest of the 3.5 us ramp gave nothing. On fa5f024 with
these changes, ``signoff sim signoff/ook_core.toml core --corner tt,ss_cold,ff_hot`` took 114 s before the ramp
change and 121 s after it with six hi40 and ripple runs beside it, with the same figures both times: trip at
-12.72, -12.02 and -10.76 dB, 40 of 40 bits and core_fall 6.49, 8.55 and 5.25 ns at tt, ss_cold and ff_hot (merged
extracted core). The core figures of the CI of d6937a6 on signoff's own extraction were not kept in these records,
so the two extractions were not compared on this bench; the merged netlist was compared with the unmerged one on
prbs48 (Netlists each bench simulates). ``signoff sim signoff/ook.toml hi40
--corner tt,ss_cold,ff_hot`` with the shorter ramp gave the CI's figures to every printed digit (trip at -37.43,
-35.52 and -34.81 dBm, fall 7.583, 9.778 and 6.237 ns). The same stop at below's release in the ripple bench moved
the release at ff_hot from -33.252 to -33.340 dBm and ripple_ratio from 0.2381 to 0.2403 (``signoff sim
signoff/ook.toml ripple``, both decks run on fa5f024), because the stop's time condition changes the ramp's steps;
the ripple bench keeps its full ramp.

The first clean-clone ``.ci/run`` of d1c5df7 stopped at its first sign-off command: ``signoff extract
signoff/ook_core.toml ook_core`` refuses a configuration whose ``extracted`` netlist does not exist yet, and the
merged netlist is made from that extraction. The netlist is now an entry of ``[vars]``, ``core_netlist``, which
``make extracted`` sets empty for the extraction (``-D core_netlist=``). With that change, and each run alone on
the machine, ``signoff run signoff/ook_core.toml`` ended SIGNOFF PASS in 133 s on the merged core and in 332 s with
the ``extracted`` key left out (signoff's own extraction), both with core_fall 8.547 ns (the run's figure, ss_cold).

CI on commit 2ef3e4f
--------------------

A clean clone of 2ef3e4f (design of a0faadd), with ../shared beside it and an empty HOME: ``.ci/run`` exited 0
after 2092 s, and ``make test`` took 2088 s. 318 tests passed. ``signoff/ook.toml`` ended SIGNOFF OPEN with every
failure on ``signoff/pending`` (offset, model_step, hunt_margin, hold_error_m48, hold_error_20db, hold_error_0db,
hold_kick_m48, hold_drift), its spec run taking 1778 s, and ``signoff/ook_core.toml`` ended SIGNOFF PASS (area
119,950 um2, core bench 191 s). Both lock checks passed.

CI on commit 658c186
--------------------

A clean-clone ``.ci/run`` (empty HOME, ``../shared`` beside the clone, nothing else running) after the chain
benches' receiver, controller and output load moved into ``benches/lib/rx_harness.spice``. It exited 0 after
1422 s (``make test`` 1419 s). The 313 measurement tests passed. ``signoff/ook.toml`` ended SIGNOFF OPEN after
1196 s of spec runs, with its lock check passing (2 of 2), 30 of 38 spec items passing and every failure on the
pending list, and its faults check passing (3 of 3); ``signoff/ook_core.toml`` ended SIGNOFF PASS (lock, pex 7 s,
LVS 7 s, DRC 13 s, the core bench 117 s, the layout fault 11 s; area 107,590 um2). Every figure of
``report.json`` equals that of the CI of c03b00f and of ``signoff run signoff/ook.toml`` on 50ca7d1. From the
time stamps of the run folders, the offset bench's 30 samples took 5618 s of run time (about 187 s each, at most
217 s), agcstep 885 s, ripple 592 s, the hunt bench 475 s, hi40 309 s, prbs48 289 s and hold 209 s, of about
8,540 s in all for the decks.

Extracted core against its schematic on commit 658c186
------------------------------------------------------

``signoff sim signoff/ook.toml prbs48 --corner tt,ss_cold,ff_hot --schematic -j 3`` ran the chain with the
schematic of ook_core that LVS compares (``build/lvs/ook_core.spice``, whose rect and pkdet carry no wire-load
estimates), against the extracted core of the CI above. Both decoded 40 of 40 bits at every corner.

.. list-table:: prbs48, -48 dBm, schematic core and extracted core
   :header-rows: 1

   * - Corner
     - step_mv, schematic
     - step_mv, extracted
     - a48_mv, schematic
     - a48_mv, extracted
     - zb_pp_ratio, schematic
     - zb_pp_ratio, extracted
   * - tt
     - 113.00
     - 111.83
     - 69.79
     - 67.82
     - 0.0113
     - 0.0199
   * - ss_cold
     - 78.64
     - 88.39
     - 60.98
     - 58.62
     - 0.0094
     - 0.0257
   * - ff_hot
     - 99.42
     - 99.23
     - 64.60
     - 63.70
     - 0.0267
     - 0.0358

The extracted step is 1.0 % under the schematic's at tt and 0.2 % under it at ff_hot. At ss_cold it is 12.4 %
over it, with a48 (the stage-2 swing) 3.9 % under; the cause of the higher step at ss_cold was not looked into.
zb's ripple over the step is higher on the extracted core at every corner, within the 0.05 of its row.

CI on commit c03b00f
--------------------

A clean-clone ``.ci/run`` (empty HOME, nothing else running) of the rectifier outputs at L = 0.25 um (b72675d)
with agcstep run over 220 bits after its step (86a4397) and the documents of 50ca7d1 and c03b00f. The clone
had no ``../shared`` beside it, so both lock checks printed N/A and the limits were not compared with the lock
in this run (the CI of 50ca7d1 passed its lock check, 2 of 2, and the limits files have not changed since). It exited
0 after 1605 s (``make test`` 1602 s). The 313 measurement tests passed. ``signoff/ook.toml`` ended SIGNOFF OPEN
after 1381 s of spec runs, 30 of 38 items passing and every failure on the pending list, with its faults check
passing (3 of 3), and ``signoff/ook_core.toml`` ended SIGNOFF PASS (pex 8 s, LVS 9 s, DRC 18 s, the core bench
116 s, the layout fault 12 s; area 107,590 um2). Every figure of ``report.json`` equals that of ``signoff run
signoff/ook.toml`` on commit 50ca7d1, whose figures the README and the datasheet quote. From the time stamps of
the run folders, the offset bench's 30 samples took 6521 s of run time (about 217 s each, at most 265 s),
agcstep 971 s, ripple 635 s, the hunt bench 589 s, hi40 341 s, prbs48 340 s and hold 274 s, of about 9,880 s in
all for the decks.

CI on commit 2015616
--------------------

A clean-clone ``.ci/run`` (empty HOME, nothing else running) after the controller bench's landings were widened.
It exited 0 after 1129 s (``make test`` 1127 s). The 305 measurement tests passed, ``signoff/ook.toml`` ended
SIGNOFF OPEN after 949 s of spec runs, 28 of 38 items passing and every failure on the pending list, with its
faults check passing (3 of 3), and ``signoff/ook_core.toml`` ended SIGNOFF PASS (pex 5 s, LVS 5 s, DRC 10 s, the
core bench 108 s, the layout fault 9 s). ``make datasheet-files`` on its run folder wrote a results table that
differs from that of bd3cc3b only in its caption, so every row's figure is the same. The logic bench gave
failures = 0 and unknown_outputs = 0, with the strong step final after 14.1 to 20.9 bits (20.9 in chain c3, which
lands at 0.86).

After the window target and ``tools/model_records.tcl`` were made to empty the model bench's run folder first
(commit 99ac1f1, with the documents of this run), a clean-clone ``.ci/run`` of 99ac1f1 exited 0 after 1237 s:
305 tests passed, ``signoff/ook.toml`` ended SIGNOFF OPEN with 28 of 38 items passing after 1037 s of spec runs
and its faults check passing (3 of 3), and ``signoff/ook_core.toml`` ended SIGNOFF PASS.

CI on commit bd3cc3b
--------------------

A clean-clone ``.ci/run`` (empty HOME, nothing else running) of the design of d6937a6 with the wire-load estimates
of rect.sch and pkdet.sch set to the extracted wiring, the core bench on the merged extracted core and the shorter
core and hi40 ramps. It exited 0 after 1603 s (``make test`` 1601 s). The 305 measurement tests passed.
``signoff/ook.toml`` ended SIGNOFF OPEN after 1372 s of spec runs, 28 of 38 items passing and every failure on the
pending list, with its faults check passing (3 of 3), and ``signoff/ook_core.toml`` ended SIGNOFF PASS (pex 8 s,
LVS 9 s, DRC 17 s, the core bench 137 s, the layout fault 10 s; area 106,970 um2). Every chain figure equals
that of the CI of d6937a6 to the printed digit (prbs48, agcstep, hi40, ripple, offset, hold, hunt, noise and
prbs54, all on the extracted core). The block benches on the leaf schematics moved with the new wire loads:
model_step 0.7134, 4.609 and 1.298 dB at tt, ss_cold and ff_hot, model_rc_fall 6.686, 7.928 and 5.546 ns (8.735,
10.25 and 7.36 before), rect_loop_pm 86.86, 90.21 and 77.82 deg, with agc_loop_pm (78.8 deg least) and ota_pm
(69.0 deg least) unchanged.

From the time stamps of the run folders (each run's deck written to its log's last write), the offset bench's 30
samples took 6469 s of run time (about 216 s each, at most 248 s), the hunt bench 776 s, ripple 657 s, agcstep
436 s, hi40 422 s, prbs48 330 s and hold 305 s, of about 9,600 s in all for the decks (the model, logic, flow and
follower commands not counted). The machine now reports 8 cores with one thread each (``lscpu``); the CI of
d6937a6, with the same chain figures, took about 4,960 s on the machine as it was then (CI load on this machine,
below).

After this run, and not run by CI since, the ``window`` target of the Makefile and ``tools/model_records.tcl``
take the model bench's log in place of signoff sim's exit status (which is 1 where model_step is missed), and the
comments of ``rtl/bench/logic_bench.sv`` name the runs of bd3cc3b; ``make logic`` on the changed bench gave 0
failures and 0 unknown outputs, and ``make test-measure`` passed 305 of 305.
Then the controller bench's chains c3 and c4 took fast-mode landings of 0.86 and 1.22, and its case of silence
under the lower tap drops by the tolerance and 0.5 dB (``doc/design_notes.rst``, Controller bench at the chain's
landing); the clean-clone CI of 2015616 (the section above) ran it.

CI on commit d6937a6
--------------------

A clean-clone ``.ci/run`` (empty HOME, nothing else running) of the core with the doubled follower sink, ota_hold
with twice the fast-mode currents and the controller that samples data on both clock edges, after acquisition
and the drops left CI. The 305 measurement tests passed, and the sign-off of ``signoff/ook.toml`` ended SIGNOFF OPEN
after 3770 s of spec runs, 28 of 38 items passing and every failure on the pending list, with its faults check
passing (3 of 3). prbs48 gave 40 of 40 bits at every corner, a step of 75.72, 70.48 and 39.39 mV at tt, ss_cold and
ff_hot, zb_pp_ratio 0.0185, 0.0214 and 0.1835, no idle edges, and 4.77 mA at tt. agcstep settled after 12, 17 and
11 bits with 40 bits right after the step at every corner, hi40 fell in 7.58, 9.78 and 6.24 ns, and ripple gave
0.0991, 0.0551 and 0.2381. The model bench gave step_err_db 0.444, 5.131 and 1.118 dB. The noise bench estimated
-56.02 dBm and prbs54 decoded 40 of 40 at tt. The offset bench gave a settled figure in 23 of 30 samples (mean
-0.042, sigma 0.165 of the step, -0.276 to +0.308), idle_edges 0 in all 30, and held's drift from -2.11 to
+3.97 mV per us (24 samples outside 0.5). The hold bench gave hold_error -2.7, -12.5 and +14.0 % at -48 dBm (-2.3,
-13.5 and +16.4 % at -30 dBm, -2.4, -13.8 and +21.7 % at -8.8 dBm) and hold_kick 10.9, 11.7 and 40.3 %. The hunt
bench gave -4.73 and -8.57 dB at tt and -2.81 and -6.06 dB at ss_cold, and no lasting release at ff_hot. ota_pm was
at least 69.0 deg, agc_loop_pm 78.8 deg and rect_loop_pm 79.8 deg, and the flow met its rows with slacks of 0.487
and 0.122 ns.

CI on commit f3d72ae
--------------------

This is the first clean-clone ``.ci/run`` (empty HOME, nothing else running) of the core with the redrawn detector
cluster, the resized rectifier of the detector's sigma cut, the threshold floor on data and vcas of ota_hold switched
by tg.
Its sign-off of ``signoff/ook.toml`` ended SIGNOFF FAIL after 6072 s of spec runs, with 21 of 45 items failing:
agc_settle, agc_after_step, fall_hi40, model_step, drop_step_down and idle_data_offset were not on the pending
list (the last because the offset post stops in the 7 unsettled samples after printing idle_edges 0), and every
other failure was. ``make test`` stopped there, so ``signoff/ook_core.toml`` did not run, and about 6,400 s had passed. prbs48 gave 40 of 40 bits at every corner, a step of 74.89, 60.20 and 39.91 mV at tt, ss_cold and
ff_hot, zb_pp_ratio 0.0182, 0.0149 and 0.1774, and idle_edges 0. hi40 fell in 8.21, 17.55 and 6.47 ns, ripple gave
0.0967, 0.0542 and 0.2535, and agcstep settled after 12, 71 and 11 bits with 40, 29 and 40 bits right after the
step. The model bench gave step_err_db 0.406, 1.293 and 1.723 dB. prbs54 decoded 40 of 40 at tt, and the noise
bench estimated -55.67 dBm. The offset bench gave a settled figure in 23 of 30 samples (mean 0.007, sigma 0.186 of
the step), held's drift from -1.70 to +3.73 mV per us, and idle_edges 0 in all 30. The hunt bench gave -4.80 and
-8.47 dB at tt and -2.29 and -5.13 dB at ss_cold, and no lasting release at ff_hot. The drops gave drop_step_up 90,
107 and 58 bits, drop_step_down 9, 33 and 5 bits, and 80 bits for drop_0db and drop_20db at every corner. acquire at
tt decoded 40 of 40 from -48 to -28.5 dBm (with two extra gain changes at -37.4 dBm) and 23 bits at -17.4 and
-19.5 dBm.

Time step and CI load on the resized rectifier
----------------------------------------------

The prbs48 deck of ``signoff sim signoff/ook.toml prbs48 --corner tt`` on commit 294247c (extracted core with the
resized rectifier) was rerun with ngspice alone in copies of its run folder, with signoff's start-up file and only
the maximum step or one option changed, two to four runs at once:

.. list-table::
   :header-rows: 1

   * - Run
     - step_mv
     - Run time
   * - 35 ps
     - 75.46
     - 351 s
   * - 50 ps (the bench as committed, run by signoff sim)
     - 74.89
     - 227 s
   * - 50 ps, sparse solver
     - 74.89
     - 270 s
   * - 50 ps, gear integration
     - 72.23
     - 268 s
   * - 100 ps
     - 65.44
     - 126 s
   * - 150 ps
     - 63.88
     - 92 s
   * - 200 ps with trtol = 1
     - 64.92
     - 107 s

The step moves by 0.8 % from 35 to 50 ps but loses 13 to 15 % above 100 ps, and a tighter truncation-error bound
does not bring it back, so the chain benches keep their 50 and 70 ps caps and the default solver. The clean-clone CI
of f3d72ae spent 47,342 s of run time in the spec runs of ``signoff/ook.toml`` (from the run folders' file times):
offset 18,055 s (30 runs), acquire 13,566 s (33), drop 6,910 s (12), hunt 1,995 s, ripple 1,689 s, hi40 1,576 s,
agcstep 1,316 s, prbs48 1,100 s, hold 728 s and the rest under 210 s each. With ``signoff/ook_core.toml`` after it
that CI needs about 7,100 s, which its two hours do not hold with any margin; a CI run of commit 294247c did not
finish within its 7,200 s, after ``signoff/ook.toml`` had ended OPEN and the core's DRC, LVS and extraction had
passed. Acquisition from reset across the input range and the drops within a setting are therefore
make targets of the records (``make record-acquire`` and ``make record-drop``, rows in ``records/records.toml``),
which takes about 20,500 s of run time, some 2,600 s of wall time, out of CI.

Model bench on the resized rectifier
------------------------------------

Each run is ``signoff sim signoff/ook.toml BENCH --corner CORNER --out FOLDER`` on the leaf schematics, one bench
and one corner at a time on one core, with at most two running at once.

.. list-table::
   :header-rows: 1

   * - Commit
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - 294247c (model fitted to the first-cut rectifier)
     - model: step_err_db, sweep fit (dB)
     - not run
     - 1.293, 1.283 (worst -18 dBm at 0 dB)
     - 1.723, 1.548 (worst -44 dBm at 40 dB)
   * - 4788224 (rect node, EKV stack, i_spec and n_stack at the carrier through the DC drop at 10 uA)
     - model: step_err_db, sweep fit (dB)
     - 0.559, 0.460
     - 1.569, 1.198
     - 1.284, 1.161
   * - 4788224
     - follower: m_ratio
     - 1.582
     - 1.809
     - 1.269
   * - c238ac8 (n_stack alone at the carrier)
     - model: step_err_db, sweep fit (dB)
     - 0.513, 0.374 (worst -32 dBm at 20 dB)
     - 1.458, 1.133 (worst -20 dBm at 0 dB)
     - 1.127, 1.040 (worst -44 dBm at 40 dB)
   * - c238ac8
     - model: model_rc_fall, model_rc_ripple (ns)
     - 8.735, 6.749
     - 10.251, 9.067
     - 7.360, 7.360
   * - 9578cf9 (comments and line lengths)
     - model: step_err_db (dB)
     - 0.513
     - 1.458
     - 1.127

model_step fails at ss_cold and ff_hot on every commit above, and model_m_diode, model_rc_fall and model_rc_ripple
pass at every corner. On c238ac8 the runs took 2 min 50 s, 3 min 3 s and 2 min 58 s, and on 9578cf9 2 min 56 s,
3 min 6 s and 3 min 15 s, with every figure that both print equal. The follower bench was run on
4788224 only. It stops before the stack and law fits, which are all that changed after it, and the model bench on
c238ac8 and 9578cf9 printed the same m_diode and m_follower.

The planted fault ``tests/faults/pkdet_diode_shorted.patch`` was checked by hand in a scratch clone of 4788224
(patched, ``make netlists``, then the follower bench at each corner), which was removed afterwards: m_ratio 1.000
at tt, ss_cold and ff_hot, so model_m_diode failed at every corner as the fault requires.

``make record-model``, ``make window`` and the clean-clone CI were not run on these commits.

Recovery after strong bursts
----------------------------

These runs find and fix the slow fall after strong bursts and look for the cause of zb_ripple at ff_hot
(``doc/design_notes.rst``, Slow fall after strong bursts with the wide drivers, and zb moved by the gate bias at
ff_hot). Each is ``signoff sim signoff/ook.toml BENCH --corner CORNER -j 1 --out build/sim_NAME``, one bench at one
corner on the extracted core. The first column is commit 294247c, whose rectifier is that of the CI of f3d72ae,
and it reproduces that CI's figures. The second is commit 6f7ff1c, where the follower's sink M29 is twice as wide
(90 x ib) and nothing else changed. rect_loop and det_budget run on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Commit 294247c
     - Commit 6f7ff1c
   * - hi40, ss_cold
     - trip -33.975 dBm, fall_ns 17.546, 40 bits
     - trip -35.522 dBm, fall_ns 9.778, 40 bits
   * - agcstep, ss_cold
     - settle_bits 71, correct_bits 29
     - settle_bits 19, correct_bits 40
   * - prbs48, tt
     - step_mv 74.894, zb_pp_ratio 0.0182, 40 bits, idle_edges 0, 4.27 mA, mid 42.4 to 47.5 % of the step
     - step_mv 75.729, zb_pp_ratio 0.0185, 40 bits, idle_edges 0, 4.77 mA, mid 41.6 to 46.5 % of the step
   * - prbs48, ff_hot
     - step_mv 39.914, zb_pp_ratio 0.1774, 40 bits, idle_edges 0, 5.67 mA, mid 37.4 to 54.7 % of the step
     - step_mv 39.386, zb_pp_ratio 0.1836, 40 bits, idle_edges 0, 6.34 mA, mid 37.3 to 54.6 % of the step
   * - prbs48, ss_cold
     - not run (step_mv 60.20, zb_pp_ratio 0.0149 and 40 bits in the CI of f3d72ae)
     - step_mv 70.632, zb_pp_ratio 0.0211, 40 bits, idle_edges 0, 3.80 mA, mid 31.9 to 38.2 % of the step
   * - rect_loop, tt, ss_cold and ff_hot (pm_deg)
     - 90.38, 93.85, 79.88
     - 91.32, 94.16, 79.81
   * - ``make record-det-budget`` (det_sigma_mv at rest, -48 dBm and the lower tap; step at -48 dBm)
     - not run (2.37, 2.32 and 2.63 mV and 90.7 mV on commit f3c5949)
     - 2.369, 2.293 and 2.611 mV, 89.97 mV

On commit 6f7ff1c ``make all`` and ``signoff run signoff/ook_core.toml --only drc,lvs`` passed (DRC in Magic and
KLayout, ``ook_core.area_um2=1.0697e+05``, the same as before, since the wider M29 stays inside the block's outline).
Antenna and density rules were not run. The planted fault ``tests/faults/det_sink_finger_moved.patch`` was applied
with ``patch -p1`` (at an offset of 9 lines) to a copy of the committed files in ``build/fault_check``, where
``make layout`` and ``signoff run signoff/ook_core.toml --only lvs`` failed LVS with xdet/hold and xrep/hold
unmatched, as it must.

The other corners of the rows that the slow recovery broke, on commit 6f7ff1c with the same command. The drop
runs pass ``--at level_dbm=-30 --at drop_dbm=-8 --at after_bits=80``, the levels of drop_step_down, so of the drop
rows that signoff sim prints only drop_step_down is at its own levels.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Before (CI of f3d72ae)
   * - hi40: trip_dbm, fall_ns, correct_bits
     - -37.432, 7.565, 40
     - -35.522, 9.778, 40
     - -34.807, 6.239, 40
     - fall_ns 8.21, 17.55 and 6.47
   * - agcstep: settle_bits, correct_bits
     - 12, 40
     - 19, 40
     - 11, 40
     - 12, 71 and 11; 40, 29 and 40
   * - ripple: release_dbm, ripple_ratio
     - -33.088, 0.0971
     - -33.112, 0.0546
     - -29.34, 0.1754
     - 0.0967, 0.0542 and 0.2535
   * - drop at -30 to -8 dBm: recover_bits
     - 5 (code 1 to 2)
     - 10 (code 1 to 2)
     - 0 (code 1 to 2)
     - 9, 33 and 5

fall_hi40, agc_settle, agc_after_step, ripple_lo and drop_step_down pass at every corner on commit 6f7ff1c. The upper trip of the 40 dB
setting in hi40 lies 1.5 dB lower at ss_cold than on commit 294247c (-35.52 against -33.98 dBm), because the
follower no longer slews at large swings, so det grows more there. The hunt bench was not run, so its effect on
the 40/20 dB hunt margin is not known.

Model bench after the follower's sink was doubled
-------------------------------------------------

``signoff sim signoff/ook.toml model --corner C --out build/sim_model_C`` on commit ae387ed (leaf schematics, the
refitted model, M29 at W = 180 um) gave step_err_db 0.444, 5.131 and 1.118 dB at tt, ss_cold and ff_hot, with
model_rc_fall 8.73, 10.25 and 7.36 ns. At ss_cold the worst level is the first 80 ns dwell after the 150 ns rest
(-20 dBm at the 0 dB setting, 18.9 mV at the pins), where the transistors give a 14.47 mV step against 12.48 and
10.20 mV at the next two dwells (19.9 and 23.9 mV at the pins), so their step at the first dwell has not settled
after the carrier starts. A scratch copy of the bench with 160 ns dwells (not committed) gave 3.33 dB at ss_cold,
with 11.76 mV at the first dwell against 9.45 mV at the second. The dwells stay at 80 ns.

Merged core before its CI
-------------------------

``signoff sim signoff/ook.toml BENCH --corner C --out build/pre_BENCH_C`` on commit ae387ed (extracted core with the
doubled follower sink and ota_hold's doubled fast currents), up to eight runs at once:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - prbs48: bits, step_mv, zb_pp_ratio, idd_ma
     - 40, 75.72, 0.0185, 4.77
     - 40, 70.48, 0.0214, 3.80
     - 40, 39.39, 0.1835, 6.32
   * - agcstep: settle_bits, correct_bits
     - 12, 39
     - 17, 40
     - 11, 40
   * - hi40 fall_ns
     - not run
     - 9.778 (trip -35.52 dBm, 40 bits)
     - not run
   * - ripple ripple_ratio
     - not run
     - not run
     - 0.2381 (release -33.25 dBm)

The bit lost in agcstep at tt came from a release of the hold in the segment (design notes, Lone ones missed by
the data synchroniser). With data also sampled on the falling clock edge, agcstep at tt gave 12 and 40 and prbs48
at tt the same figures as above; ``make logic`` gave 0 failures and 0 unknown outputs (and 3 faults in the new
case of short ones between rising edges with the earlier controller), and ``make flow`` gave 124 cells, no routing violation and
slacks of 0.487 and 0.122 ns at the slow and fast corners.

Window trips over mismatch
--------------------------

``make record-window-mc`` on commit c163ef9 (tt, 30 samples, extracted core with merged fingers) failed: 27 samples
gave held above zb at the below release of 39.4 mV mean and 8.86 mV sigma (23.5 to 58.1 mV), and at the above trip
254.8 mV mean and 12.70 mV sigma (225.4 to 281.7 mV), against 4 mV each; in 3 samples (11, 16 and 26) below was
already clear at idle, where the ramp starts, so they gave no figure.

Time step of the chain benches
------------------------------

The chain benches stepped at most 50 ps until commit 2236ee4. The decks of the CI run of da2b06d were rerun with
ngspice alone in their run folders, with signoff's start-up file (``SPICE_USERINIT_DIR`` set to that run's
``spice`` folder, so ``ngbehavior=hsa``) and only the maximum step changed. Figures of prbs48 (extracted core):

.. list-table::
   :header-rows: 1

   * - Maximum step
     - step_mv tt, ss_cold, ff_hot
     - zb_pp_ratio tt, ss_cold, ff_hot
     - correct_bits
   * - 25 ps
     - 38.98, not run, 24.12
     - 0.0392, not run, 0.0606
     - 40 at each corner run
   * - 35 ps
     - not run, not run, 23.87
     - not run, not run, 0.0564
     - 40
   * - 50 ps
     - 39.25, 29.30, 23.89 (the CI's figures, reproduced)
     - 0.0389, 0.0332, 0.0528
     - 40
   * - 70 ps
     - 39.13, 29.18, 23.65
     - 0.0388, 0.0331, 0.0481
     - 40

The step moves by 0.3, 0.4 and 1.0 % from 50 to 70 ps. The zero bus's peak-to-peak at ff_hot does not converge:
it grows as the step shrinks (0.0481, 0.0528, 0.0564 and 0.0606 from 70 down to 25 ps), so the CI's 0.0528 there
understates it; prbs48 keeps 50 ps, and zb_ripple stays listed. A run with a 100 ps step and without the start-up
file gave a step 7.5 % lower than at 50 ps, and gear integration at 100 ps 17 % lower; KLU gave the same figures as
the default solver and ran 7 % slower. acquire at ff_hot and -8 dBm gave the same figures at 50 and 70 ps (39 bits,
final code 1, three gain changes). The offset bench at 70 ps (``signoff sim signoff/ook.toml offset --corner tt
--samples 3``, the bench of the next paragraph) gave mid drifts of 0.0735 and 0.0851 in samples 1 and 3 against
0.0733 and 0.0849 in the CI; sample 2, whose step is about 18 mV against 39 mV in the others, gave 0.038 against
-0.006, with held 1.3 mV higher. So every chain bench except prbs48 (and ripple's second run at 20 ps) steps at most
70 ps, which takes about 18 % less time than 50 ps on this machine.

The offset bench no longer ramps through the window trips after its burst: it stops at 3.8 us instead of 4.8 us,
and ``make record-window-mc`` runs the trips over 30 samples as a record (``records/window_trips.sp``). The rows of
``signoff/ook.toml`` run in the order written, so the longest chain runs of the project's own rows (hunt, the drops,
acquisition) now come first.

CI load on this machine
-----------------------

Eight copies of a 0.35 us cut of prbs48 at tt ran in 86.8 s against 42.5 s for one alone (four copies: 61.5 s), so
eight ngspice runs give about 3.9 times the throughput of one; eight copies of a plain Tcl loop gave about 6.3.
From the run times of the CI of da2b06d and these reruns, the chain benches cost about 230 s of a run's time per
simulated microsecond at 50 ps with eight runs at once (offset's ook_afe about 150 s at 70 ps), and the sign-off of
``signoff/ook.toml`` needs about 330 us of chain simulation: 114 us of offset, 94 us of acquire, 52 us of drop, 26 us
of hunt and 44 us of the rest.

CI on commit da2b06d
--------------------

A clean-clone ``.ci/run`` with an empty HOME was started at 01:12 and ran beside ``make record-model``, which
took two to five of the eight cores for its first two hours and slowed every bench (prbs48 at tt took 10 minutes
against 5.3 alone). The measurement tests passed (216 of 216). Its sign-off of ``signoff/ook.toml`` ended the spec check OPEN (28 of 36 items passed in 13244 s, and every
failing item stood under a row of ``signoff/pending``: offset, acquire at ff_hot, drop_0db, drop_20db, zb_ripple
and hunt_margin, which printed no margin at any corner). The faults check then failed: under the planted
stacked-diode fault the model bench crashed at ss_cold in its law fit, so model_m_diode gave no figure there
(``doc/design_notes.rst``, Planted diode fault crashed the law fit), and the run ended SIGNOFF FAIL after 13544 s
without reaching ``signoff/ook_core.toml``. The row now reads the follower bench, which the patched copy fails at
tt and ss_cold; CI has not run again since that change. Figures from its run folder
(extracted core in the chain benches): prbs48 40 of 40 bits at every corner with a -48 dBm step of 39.2, 29.3 and
23.9 mV, idd 3.67 mA at tt and zb_pp_ratio 0.0389, 0.0332 and 0.0528; agcstep 12, 20 and 11 bits; hi40 40 bits,
fall 8.47, 10.66 and 6.97 ns; ripple 0.078, 0.042 and 0.213; offset 3 settled samples of 30; acquire 40 of 40 at
every level at tt and ss_cold, and at ff_hot 23 bits at -14.2 dBm, 38 at -28.5 dBm and 39 at -9 and -8 dBm with
the code moving; drop_0db and drop_20db 80 bits at every corner, drop_step_up 51, 105 and 43 bits, drop_step_down 0, 5 and 0;
slicer delays at most 2.66 ns and 140 uA; rect_loop 112.5, 112.3 and 74.5 deg; model_step 0.214, 0.501 and 0.700 dB; logic 0
failures and 0 unknown outputs; flow 0 violations, 5 % derate, slack 0.363 and 0.151 ns; sens_est_dbm -52.64 (an
estimate from .noise). The chain figures equal those of the CI run of 2255b65, although agc_ctrl's release now
waits for its tenth low sample.

CI on commit 2255b65
--------------------

A clean-clone ``.ci/run`` with an empty HOME took 4217 s: 86 measurement tests passed, ``signoff/ook.toml``
ended SIGNOFF OPEN (18 of 33 spec items passed, every other one listed in ``signoff/pending``, and both planted
circuit faults failed their rows) and ``signoff/ook_core.toml`` ended SIGNOFF PASS (DRC, LVS, pex, core_fall
and the planted layout fault). The chain benches ran on the extracted core. Its figures are the README's table.
The offset bench gave a settled figure in 3 of 30 samples, and the hunt bench found no lasting release at any
corner. The documents and ``signoff/pending`` were brought up to date from this run afterwards, with no change
to the design or the benches.

CI on commit ae02378
--------------------

A clean-clone ``.ci/run`` with an empty HOME took 4998 s: 82 measurement tests passed, and both sign-off runs
ended SIGNOFF OPEN (schematic). Figures from its run folders: prbs48 40 of 40 bits at every corner with a
-48 dBm step of 65.3, 50.5 and 41.2 mV and zb_pp_ratio 0.0014, 0.0008 and 0.0088 (tt, ss_cold, ff_hot);
fall_hi40 8.57, 10.69 and 6.92 ns; ripple_lo 0.108, 0.059 and 0.192; agcstep 11, 17 and 11 bits; drop_step_up
105, 107 and 82 bits; drop_0db 23, 10 and 80; drop_20db 80, 17 and 80; acquire 40 of 40 at every level at tt,
with misses at ff_hot (23 bits at -17.4 dBm, code moving at -9 dBm); offset gave a value in 1 of 30 samples
(0.091), the rest with mid not settled; the hunt bench printed no margin at ff_hot; core_fall 6.15 to 9.32 ns on
the schematic core.
