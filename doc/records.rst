Records
=======

These are the runs that are too long for CI or that check the design outside its corners. Each entry gives the
command that made it, the commit of the design it ran on, and its result, failures included. Every figure here is
from the schematic netlists with estimated wire loads, except the layout checks and the runs at the end, which
name the extracted core where they used it.

Long records
------------

The make targets ``record-long-prbs``, ``record-hunting``, ``record-tlo``, ``record-one-step`` and ``record-hunt-mc``
(all five are ``make records``) run through ``records/records.toml``, which includes ``signoff/ook.toml``. They ran
on commit 44fdb0d from a separate checkout, each with the target's command and two or three cores (``-j 2``,
``-j 3`` for the hunt samples). That commit predates the rectifier's R9 and R4 changes and the hold's charger
change. The -8 to
-30 dBm drop through a step up is the drop_step_up row of the drop bench, which CI runs at every corner.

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
with the merged core against 87 to 104 s with the fingers apart. ``signoff/ook_core.toml`` keeps Magic's own
extraction for its checks and its core bench.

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
