hurdle-peak datasheet
=====================

hurdle-peak is the OOK demodulator of a capsule-endoscope image-link receiver on SKY130. It takes a 480 MHz carrier
from -48 dBm to -8 dBm through a 50 ohm source and returns 40 Mb/s NRZ data at full swing.

The carrier enters through an on-chip 50 ohm termination and passes two AGC stages, which a controller switches
in 20 dB steps. A rectifier turns the stage-2 output into a half-wave current, and a source-follower peak detector
with a res_high_po discharge resistor recovers the envelope on det. An idle replica of the rectifier and detector
gives the zero level, which ota_buf drives onto the zero bus zb. ota_hold holds the one level on held, and the
data slicer compares det with mid, the midpoint of held and zb. data is asserted only while det also lies above a
floor of 0.18 of the window ladder's lower tap above zb (6.4 mV at tt), which a slicer of its own checks. The
floor keeps data low with no carrier while det's offset against zb stays under it. With mismatch, data can stay
high in silence once mid has settled on zb, and the idle_data_offset row watches only the first microsecond after
a burst, while held and mid still lie above zb. Two more slicers compare held with a window ladder above zb and
tell the controller when the level is too high (above) or too low (below).

The rectifier, both detectors, both OTAs, the hold capacitor, the threshold divider and the window ladder form
ook_core, which is drawn in Magic and simulated from its extracted netlist (capacitance only). The AGC stages, the
slicers and the bias cell are xschem schematics, and the controller agc_ctrl is SystemVerilog that runs in
ngspice through d_cosim and Icarus.

Every figure below names the run that made it and the netlist it came from. The chain benches simulate ook_core
extracted from its layout with the schematics of the cells around it, the block benches simulate the leaf
schematics, and the model bench simulates the detector's Verilog-A model against block runs of the leaf
schematics. Each section names the run of its figures: ``signoff run signoff/ook.toml`` and
``signoff/ook_core.toml`` in the clean-clone CI of commit 2ef3e4f (the README's table, the design of a0faadd),
the same runs on commits 50ca7d1 and b72675d for blocks that a0faadd left unchanged, a ``signoff sim`` or make run
on those commits, or a run that ``doc/records.rst`` names. a0faadd changed only ota_hold.

Ports
-----

.. list-table:: Ports of ook_rx
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - rfin
     - input
     - carrier, AC-coupled off chip, terminated in 50 ohm (res_generic_po) to vss
   * - iref
     - input
     - 10 uA sourced by the system, copied into the window ladder
   * - clk
     - input
     - 40 MHz controller clock, asynchronous to the data
   * - rst_n
     - input
     - active-low reset, which selects the 40 dB setting; held low for at least 4 us after the supply reaches
       90 % (Operating conditions)
   * - data
     - output
     - sliced data, full swing
   * - gain1, gain0
     - output
     - AGC setting: 0 for 40 dB, 1 for 20 dB, 2 for 0 dB

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - supply
     - 1.62 V to 1.98 V
   * - temperature
     - 0 C to 70 C
   * - carrier
     - 480 MHz, on-off keyed at 40 Mb/s NRZ
   * - input level
     - -48 dBm to -8 dBm available from a 50 ohm source (1.26 mV peak at the terminated pin at -48 dBm)
   * - reference current
     - 10 uA into iref
   * - controller clock
     - 40 MHz
   * - output load
     - one kit inverter (sky130_fd_sc_hd__inv_1) and 20 fF
   * - reset after power-up
     - rst_n low for at least 4 us after the supply reaches 90 %

rst_n must stay low after power-up until the zero bus has settled. The rectifier's idle-bias loop and ota_buf
bring zb within 2 mV of its final value 1.73, 2.88 and 1.13 us after the supply reaches 90 % at tt, ss_cold and
ff_hot, and the supply current within 5 % of its final value after 1.49, 2.49 and 0.90 us (``make
record-power-up`` on commit 50ca7d1, a 20 ns supply ramp with rst_n low and no carrier, extracted core). If the
controller leaves reset earlier, the hold is cleared and acquired on a zero bus that is still rising, and data
can fail for microseconds. At ss_cold, with rst_n released 0.28 us after the ramp and -48 dBm from 0.4 us, data
stayed low through the whole 40-bit segment, and once zb had risen, near 3 us, held lay 35 mV under it. With
rst_n released 4 us after the supply reached 90 % and -48 dBm from 72 ns later, every bit from the third on
decoded at ss_cold and every bit at tt (hand-written copies of that deck with the prbs48 stimulus, not committed;
``doc/records.rst``, Reset after power-up). The startup row below covers the bias cell's outputs alone.

Every row is simulated at three corners. The mismatch rows run at tt.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 70 C
     - low

Gain control
------------

The two AGC stages are nfet_01v8 pairs with res_high_po loads, biased from a constant-gm core built with
res_high_po, so each stage's gain follows a resistor ratio over the corners. A switched degeneration resistor
between the split tails of each stage gives its 20 dB step. The inputs are AC-coupled, and each stage's offset
loop returns its own output to its own gate bias, so the correction is input-referred and holds across a gain
switch. Stage 1 steps down first and stage 2 steps up first.

.. list-table:: AGC gain at 480 MHz in dB from the terminated pin, stage 2 loaded by the rectifier (``signoff sim signoff/ook.toml agc_ac`` at each corner on commit b72675d, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - stage 1, high gain
     - 17.50
     - 16.46
     - 17.21
   * - stage 1, step
     - 20.36
     - 19.08
     - 19.91
   * - stage 2, high gain
     - 17.60
     - 16.97
     - 17.62
   * - stage 2, step
     - 20.41
     - 18.97
     - 20.78
   * - 40 dB setting
     - 35.10
     - 33.43
     - 34.84
   * - 0 dB setting
     - -5.67
     - -4.63
     - -5.85

The settings keep their nominal names. Each stage gives 16.5 to 17.6 dB at 480 MHz into its real load rather than
the planned 18 dB, and the rectifier's conversion gain makes up the level.

.. list-table:: Gain settings
   :header-rows: 1

   * - gain[1:0]
     - Setting
     - lo1
     - lo2
   * - 0
     - 40 dB
     - 0
     - 0
   * - 1
     - 20 dB
     - 1
     - 0
   * - 2
     - 0 dB
     - 1
     - 1

agc_ctrl synchronises above, below and data through two flip-flops each, and data also through two flip-flops on
the falling clock edge, so that a one shorter than a bit is still seen. It steps the gain down when above is
seen once the hold is armed, and up when below has persisted for 80 clocks (2 us) of tracking. Every gain change
and the release of reset run the same hold sequence.

.. list-table:: Hold sequence
   :header-rows: 1

   * - Phase
     - Clocks
     - clr
     - fast
     - Action
   * - clear
     - 3
     - 1
     - 0
     - held and mid are preset to zb and the charger gate is parked, while the AGC offset loops settle
   * - acquire
     - 10
     - 0
     - 1
     - the hold charges with raised current and a bleed, and above is ignored for the first 2 clocks
   * - track
     - until the next change
     - 0
     - 0
     - the hold integrates while data is one, and a fast-attack path still charges held when det exceeds it by a
       margin

The below timer restarts after every gain change. When data stays low for 10 clocks of tracking (250 ns, longer
than the longest run of six zeros in the code), held must lie above the one level, so the controller reruns clear
and acquire at the same gain. This release is armed again only after data has been high, and it is kept off while
below is asserted, so silence cannot restart the sequence and below can still persist.

Controller checks
-----------------

agc_ctrl is checked in Icarus against a behavioural model of the chain whose window is wider than the gain step by
2 to 8 dB, over nine model chains with upper trips of -42 to -29 dBm at the 40 dB setting, gain steps of 16.5 to
21.5 dB, fast-mode time constants of 5 to 40 ns, fast-mode landings of 0.86 to 1.22 of the one level (the hold
bench gives 0.91 to 1.07 over the corners) and slow-mode time constants of 0.5 to 5 us. Every clock's outputs are compared with the rules above, from reset at every 0.5 dB from
-50 to -6 dBm, through steps between the settings, drops within a setting, 10 us at each window edge and silence.
Windows narrower than the gain step, like the present chain's, are not covered, because a level in the gap hunts
whatever the controller does. A reset test reads every output for x or z from reset onwards.

.. list-table:: Controller figures (the logic and flow benches of ``signoff run signoff/ook.toml`` on commit 50ca7d1)
   :header-rows: 1

   * - Figure
     - Value
   * - failed cases of the testbench
     - 0
   * - unknown outputs after reset
     - 0
   * - -48 to -8 dBm step, code final after (model chains)
     - 14.1 to 20.9 bits (20.9 with the landing at 0.86)
   * - cells after synthesis (sky130hd)
     - 124
   * - routing violations after the stock OpenROAD flow
     - 0
   * - derate, early and late
     - 5 %
   * - worst slack at the slow corner (ss, 100 C, 1.60 V)
     - 0.487 ns
   * - worst slack at the fast corner (ff, -40 C, 1.95 V)
     - 0.122 ns

Detector
--------

The rectifier is a differential pair whose output drives, through an lvt source follower and a coupling
capacitor, a wide PMOS driver biased near cut-off, which pushes one half-wave of current into its load at node
rect. The driver and its idle copy are wide (W = 640 um) for their threshold match, and long enough
(L = 0.25 um) that their own output conductance no longer sets the rect load: at L = 0.15 um it did, and at
1.98 V and 70 C it halved the conversion (``doc/design_notes.rst``, Output DIBL at ff_hot and the 0 dB setting).
The detector's own offset sigma between main and replica is 4.41 mV at rest, 3.35 mV at -48 dBm and 4.61 mV at
the lower tap at tt on the schematic (``make record-det-budget`` on commit b72675d), against the 3 mV that the
budget allows (records:spec:det_sigma in ``signoff/pending``), because the higher rect load also turns a
threshold step of a driver into a larger move of rect. The drawn core holds the same rectifier (LVS match in
``signoff run signoff/ook_core.toml`` on commit b72675d). A bias loop inside the cell sets the driver's idle
current so that a copy of the detector stack, driven from rect_idle, sits near 0.1 V, so the zero level stays put
over the corners although the follower's threshold does not.

The detector is an nfet_01v8_lvt follower with its body at vss, over a stacked diode-connected native
nfet_03v3_nvt at L = 0.9 um. The native device stays in subthreshold near 0 V of Vgs and adds its own slope in
series, which raises the ideality factor at little cost in headroom. The storage node is a cap_mim_m3_1 capacitor
discharged through res_high_po into vss, so the fall is exponential at any amplitude, and two more RC sections
before det cut the carrier ripple. Both detectors' resistors return to vss, so zb moves with the follower's
current and sits near 60 mV at tt (59.1 mV, rect_loop bench in the signoff run of 50ca7d1, schematic).

.. image:: det_law.png

The plot shows the det step (det less zb) against the differential peak at the rect pins at tt, ss_cold and ff_hot.
It is ``make plots`` output of the det_law bench on commit 50ca7d1, on the schematics of rect, pkdet and ota_buf
with their wire-load estimates, with the rect pins driven through 400 ohm a side. The law is nearly square at small
inputs and compresses near the top, where the diode load on the rectifier output limits rect. Its local slope at
the lower tap was 1.69, 1.40 and 1.87 at tt, ss_cold and ff_hot with the first-cut rectifier (``doc/design_notes.rst``,
Window closure); it was not measured again on this one.

On the extracted core the -48 dBm step is 111.8, 88.4 and 99.2 mV at tt, ss_cold and ff_hot (prbs48, signoff run
of 50ca7d1), against the project's own rows of 45 mV at every corner and 70 mV at tt. The detector block is drawn as one cluster around the signal path, and the
extracted wiring of each signal net is tabulated in ``doc/design_notes.rst`` (Floorplan of the detector).

Detector model
~~~~~~~~~~~~~~

``model/pkdet.va`` (OpenVAF) models the rectifier, the main detector and the replica as one block. The rectifier
is a half-wave transconductance with a soft turn-on into the rect node, which carries the measured resistance and
capacitance of the rect pin and turns square-law at large swings. The follower stack charges the storage
capacitance with an EKV current fitted to its whole I-V, with its slope factor fitted at the carrier, against the
discharge resistor and the idle sink, and the replica follows the same equation at the rectifier's idle level. The model
bench extracts the parameters at each corner from block runs of the schematics (``doc/design_notes.rst``,
Detector model).

.. list-table:: Model against transistors (the model bench of ``signoff run signoff/ook.toml`` on commit 50ca7d1, block runs of the schematics)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest step difference from -48 to -8 dBm, dB (model_step, at most 1)
     - 0.820
     - 4.271 (missed)
     - 2.469 (missed)
   * - M of the follower alone, 3 to 30 uA
     - 2.91
     - 3.10
     - 2.79
   * - M with the stacked diode
     - 4.61
     - 5.61
     - 3.55
   * - RC of the fall, ns
     - 7.24
     - 8.61
     - 5.98

The model misses model_step at ss_cold and ff_hot, where it has no path for the move of the rectifier's gate bias
after the carrier starts and converts less at 480 MHz than the transistors (``doc/design_notes.rst``, Model against
the resized rectifier; model_step in ``signoff/pending``).

Window per corner
-----------------

The window slicers compare held with two taps of a ladder above zb, which carries a copy of iref through
res_high_po. above is asserted when held exceeds tap_hi, and below while held lies under tap_lo.

.. list-table:: Window taps above zb, as designed (``doc/design_notes.rst``, Upper tap near the flat top at ss_cold and Lower tap below six sigma)
   :header-rows: 1

   * - Tap
     - Voltage above zb
   * - tap_hi
     - 248 mV
   * - tap_lo
     - 35.5 mV

.. list-table:: Window in input level on the extracted core (dBm, ``signoff run signoff/ook.toml`` on commit 50ca7d1)
   :header-rows: 1

   * - Edge
     - tt
     - ss_cold
     - ff_hot
   * - upper trip of the 40 dB setting (hi40)
     - -39.88
     - -37.13
     - -39.15
   * - lower release of the 20 dB setting (ripple)
     - -37.07
     - -36.28
     - -40.49
   * - hunt margin of the 40/20 dB pair, dB (hunt)
     - -3.49
     - -1.59
     - no lasting release
   * - hunt margin of the 20/0 dB pair, dB (hunt)
     - -6.72
     - -4.39
     - no lasting release

The window is narrower than the 20 dB gain step. The 40 dB setting trips above before the 20 dB setting would
release below, so a level between the two edges steps down and back up. The hunt bench measures the edges in ramps of
its own and put the 40 dB setting's upper trip at -40.59, -37.89 and -40.60 dBm (up40_dbm), 0.7 to 1.5 dB under
hi40's. With the longer drivers the whole window lies lower in input, so the 40 dB setting's upper trip is now
8.1 to 10.9 dB above -48 dBm. At ff_hot the hunt bench found no lasting release of below at the 20 dB and 0 dB settings,
so no margin was measured there (hunt_margin and agc_window in ``signoff/pending``). In the clean-clone CI of
commit 2ef3e4f (design of a0faadd) the hunt bench put the 40 dB setting's upper trip at -40.67, -38.02 and
-40.71 dBm, found a 20/0 dB margin of -6.43 dB at tt, and found no lasting release of below at the 20 dB setting
at tt nor at either setting at ss_cold and ff_hot, because held now settles further under det's one level.

Acquisition after a step
------------------------

.. list-table:: Acquisition on the extracted core (agc_settle and agc_after_step from the clean-clone CI of commit 2ef3e4f, agcstep over 220 bits after the step; agc_settle_800 from make record-agc-hold on commit a0faadd, the same design; acquire_bits and the drop rows from make record-acquire and make record-drop on commit b72675d, before ota_hold's slow-mode input switches, not rerun since)
   :header-rows: 1

   * - Case
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - bits from a -48 to -8 dBm step until the code is final (agc_settle)
     - at most 32
     - 12
     - 19
     - 11
   * - the same, from the last code change in 800 bits after the step (agc_settle_800)
     - at most 32
     - 12
     - 19
     - 11
   * - bits right of the next 40-bit segment (agc_after_step)
     - at least 40
     - 40
     - 40
     - 40
   * - bits right of 40, 64 bits after reset, over 11 levels (acquire_bits)
     - at least 40
     - 28 to 40
     - 33 to 40
     - 24 to 40
   * - bits from a -8 to -30 dBm drop, through one step up, to 40 right bits (drop_step_up)
     - at most 128
     - 105
     - 107
     - 160, missed
   * - bits from a -30 to -8 dBm rise, through one step down, to 40 right bits (drop_step_down)
     - at most 32
     - 9
     - 10
     - 5
   * - bits from a drop within the 0 dB setting, -9 to -19.5 dBm (drop_0db)
     - at most 32
     - 80
     - 80
     - 80
   * - bits from a drop from -17.4 to -39.5 dBm (drop_20db)
     - at most 32
     - 80
     - 80
     - 80

The -48 to -8 dBm step settles in 11 to 19 bits, and the code then holds for the rest of the 800 bits that make
record-agc-hold watches, at every corner and at tt_hot_hv, ss_hot_lv and ff_hot_lv; the other crossings of that
target were not completed (``doc/records.rst``, The AGC code for 800 bits after the step). A step down settles within its limit at every corner, and a step up at tt and ss_cold. At ff_hot the
drop from -8 to -30 dBm needs more than the 160 bits simulated: the release after the drop reruns clear and
acquire, the start of fast mode kicks det up and held down, data goes high for 15 ns, and the fast charger lifts
held just over the lower tap, so the below timer restarts (records:spec:drop_step_up in ``signoff/pending``).
From reset, -39.5 dBm at tt, -37.4 dBm at ss_cold and -37.4 and -39.5 dBm at ff_hot step down and back up with
the code moving in the segment, and -17.4 and -19.5 dBm land in the 0 dB setting near its bottom, where 24 to 34
bits decode (make record-acquire on commit b72675d, extracted core; ``doc/records.rst``, make records on commit
b72675d). Both drops within a setting end under its lower release, so below persists or the gain steps, and no
40-bit run decodes within the 80 bits simulated (80 is the run's length). These misses come from the window gap
above and stand in ``signoff/pending``.

Offset
------

The residual offset is the error of mid against the midpoint of the one and zero levels, plus the data slicer's
own offset, referred to det and taken over the -48 dBm step. The offset bench draws 30 mismatch samples at tt, and
the limit is a sixth of the step for mean and 3 sigma.

In ``signoff run signoff/ook.toml`` in the clean-clone CI of commit 2ef3e4f (design of a0faadd), on the extracted
core, 14 of the 30 samples gave a settled figure, with a mean of -0.156 and a sigma of 0.126 of the step (-0.337 to
+0.094), so mean and 3 sigma reach about 0.53 against the 0.1666 limit. In the other 16 mid was still drifting at
the end of the burst, because held moves by up to 10.1 mV per us after fast mode (``doc/design_notes.rst``, held
still rising in the offset bench). The mean lies low because held settles under det's one level in slow mode
(held drooping in slow mode after the step to -8 dBm); on commit 50ca7d1 18 samples settled, with a mean of
-0.081 and a sigma of 0.134. The
detector's own sigma between main and replica is 3.35 mV at -48 dBm on the schematic at tt (``make
record-det-budget`` on commit b72675d), about 3.2 % of the step, so most of the spread comes from held and zb.

.. image:: offset_hist.png

The histogram is written by ``tools/plot_offset.tcl`` from the sample folders of a run (``make datasheet-files``),
and its title names the run and commit. It bins the figure of every sample whose post script finished, and shows
apart the figures of samples whose post script printed one and then stopped on a later error, which signoff does not
count. The samples that printed no figure are counted in the title. The plot committed now is ``make
datasheet-files`` output (``tools/plot_offset.tcl``) on the run folder of ``signoff run signoff/ook.toml`` in the
clean-clone CI of commit 2ef3e4f, extracted core.

Supply current
--------------

The mean supply current over the -48 dBm segment is 4.84, 3.83 and 6.35 mA at tt, ss_cold and ff_hot on the
extracted core (prbs48, signoff run of 50ca7d1), against the 8 mA limit at tt. One slicer with its bias draws
101, 76 and 140 uA at tt, ss_cold and ff_hot (slicer bench on the schematic, the same run).

Results
-------

The table below is written by ``tools/results_table.tcl`` from the ``spec/table.md`` and ``spec/values.csv``
that signoff leaves in a run folder (``make datasheet-files``), and its caption names the run and commit. Each
row gives the limit, the figure at each corner (a range where the row runs at several levels or samples), the
status that signoff printed and the netlist that the bench simulated. signoff words every row of
``signoff/ook.toml`` "on the schematic", because only ook_core has a layout; the last column says where the
extracted core was used.

The sensitivity row (sens_estimate) is an estimate from ``.noise`` at the operating point of the 40 dB setting,
not a count of errors, because ngspice simulates no noise in a transient. ``doc/design_notes.rst`` (Noise
estimate) gives the method and the figure, -55.90 dBm at tt on the extracted core in the signoff run of commit
50ca7d1, against the stretch goal of -54 dBm (-55.97 dBm in the clean-clone CI of 2ef3e4f); prbs54 decoded 40
of 40 bits at -54 dBm in both runs.

The table committed now is from ``signoff run signoff/ook.toml`` in the clean-clone CI of commit 2ef3e4f (design
of a0faadd), which ran every row of ``signoff/ook.toml``. Some sections above quote other runs, each named where it
is used.

.. include:: results_table.rst

Rows that are missed or not built stand in ``signoff/pending`` with their best figure and reason.

Layout
------

.. image:: ook_core.png

ook_core is drawn by ``layout/ook_core.tcl`` from the PDK's Magic device generators as four blocks placed in a row
and joined on channel tracks above them: the detector block (rect and both detectors), ota_buf, ota_hold, and the
core's capacitors, resistors and switches. It measures 119,950 um2 (427 by 281 um) with ota_hold's slow-mode input
switches, as ``signoff run signoff/ook_core.toml`` printed in the clean-clone CI of commit 2ef3e4f (design of
a0faadd), where it passed DRC in Magic and KLayout, LVS against ``build/lvs/ook_core.spice``, the extraction, its
core bench on the merged extracted core and its planted layout fault. ota_hold's two rows of select logic and six
more spine tracks made its column taller, which sets the core's height. It measured 107,590 um2 on commit b72675d,
and 106,970 um2 with the drivers at L = 0.15 um. Earlier it measured 1.1829e+05 um2 on commit 5c67a00 (``doc/records.rst``, Layout
checks) and 93867 um2 on commit 585d855 with the first-cut rectifier (``doc/records.rst``, Detector cluster). The
plot is ``make layout-plot`` output on commit a0faadd.

Storage capacitor
-----------------

.. image:: rc_window.png

The plot shows the window of the storage capacitor's RC between the ripple and fall bounds against the ideality
factor at ss_cold and ff_hot, with the RC fitted from the block runs marked at the M of the follower alone and of
the stack with its diode. It is ``make window`` output (``tools/plot_window.tcl`` from the model bench at ss_cold and ff_hot, commit
b72675d, block runs of the schematics with their wire-load estimates).

The ripple bound follows equations (3) to (5) of "A Wideband OOK Receiver for Wireless Capsule Endoscope"
(Section III.B), with the constant discharge current replaced by res_high_po. A droop of a quarter of the step
needs RC of at least t_off/ln(4/3), where t_off = Tc (1 - acos(1 - M UT/V_c)/pi) is the follower's off-time in a
carrier period Tc and V_c is the rect crest at the weakest level. The fall to 30 % of the step in 12.5 ns needs RC
of at most 10.38 ns. The RC fitted to the fall is 8.61 ns at ss_cold and 5.98 ns at ff_hot. With the stacked
diode the ripple bound is zero at both corners, where the follower conducts over the whole period at the weakest
level's crest (54.1 mV at ss_cold and 12.8 mV at ff_hot). Without the diode it would be 2.80 ns at ss_cold and zero
at ff_hot, so the diode widens the window by 2.8 ns at ss_cold.
The bound counts the droop on the step alone, as for a resistor returned to zb. In ook_core the resistor returns
to vss, and the filter sections after the storage node, which cut the ripple at det, are not counted.
