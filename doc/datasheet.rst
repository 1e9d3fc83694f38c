hurdle-peak datasheet
=====================

hurdle-peak demodulates a 480 MHz on-off keyed carrier at 40 Mb/s. The carrier enters through an on-chip 50 ohm
termination and passes two AGC stages of about 18 dB each, which a controller switches in 20 dB steps. A
rectifier turns the stage-2 output into a half-wave current, and a source-follower peak detector with a
res_high_po discharge resistor recovers the envelope on det. An idle replica of the rectifier and detector gives
the zero level, which ota_buf drives onto the zero bus zb. ota_hold holds the one level on held, and the data
slicer compares det with mid, the midpoint of held and zb. Two more slicers compare held with a window ladder
above zb and tell the controller when the level is too high (above) or too low (below).

Every figure here is from the schematic netlists, simulated in ngspice 45 with the SKY130 models, estimated wire
loads and junction areas. No layout exists yet. Each table names the bench and the run that made it.

Ports
-----

.. list-table::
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
     - active-low reset, which selects the 40 dB setting
   * - data
     - output
     - sliced data, full swing (the benches load it with a kit inverter and 20 fF)
   * - gain1, gain0
     - output
     - AGC setting: 0 for 40 dB, 1 for 20 dB, 2 for 0 dB

Gain control
------------

agc_ctrl synchronises above and below through two flip-flops each. A step down is taken when above is seen and
the hold is armed. A step up is taken when below has persisted for 80 clocks of tracking. Stage 1 steps down
first and stage 2 steps up first, so lo1 is asserted for codes 1 and 2 and lo2 for code 2 only. Every gain change,
and the release of reset, runs the same hold sequence:

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - clr
     - fast
     - What happens
   * - clear
     - 3
     - 1
     - 0
     - held is preset to zb and the charger is off, while the AGC offset loops settle
   * - acquire
     - 10
     - 0
     - 1
     - the hold charges with raised current and a bleed; above is ignored for the first 2 clocks
   * - track
     - until the next change
     - 0
     - 0
     - the hold integrates only while data is one; a fast-attack path still charges held when det exceeds it by
       a margin, so a strong step is seen within a few bits

The below timer restarts after every gain change.

Detector
--------

The rectifier is a differential pair whose output is AC-coupled into a PMOS driver biased near cut-off, which
pushes one half-wave of current into its load at node rect. A bias loop inside the cell sets the driver's idle
current so that a copy of the detector's follower stack, driven from rect_idle, sits near 0.1 V, so the zero level
stays put over the corners although the follower's threshold does not.

The detector is an nfet_01v8_lvt follower with its body at vss, over a stacked diode-connected native
nfet_03v3_nvt at L = 0.9 um. The native device stays in subthreshold near 0 V of Vgs, so it adds its own slope in
series, which raises the ideality factor M, while it costs little headroom. The storage node is a cap_mim_m3_1
capacitor discharged through res_high_po into zb, so the fall is exponential at any amplitude, with a 4 uA idle
sink and two more RC sections before det that cut the carrier ripple.

.. list-table:: Ideality factor M from the follower I-V between 0.5 uA and 5 uA (schematic block runs made during design; no committed bench repeats them yet)
   :header-rows: 1

   * - Corner
     - Follower alone
     - With the stacked diode
     - Widening of the ripple bound
   * - tt
     - 1.60
     - 1.93
     - 1.21
   * - ss_cold
     - 1.56
     - 2.38
     - 1.53
   * - ff_hot
     - 1.65
     - 1.77
     - 1.07

The ripple bound on Io/C of "A Wideband OOK Receiver for Wireless Capsule Endoscope" (Section III.B, equation 3)
is proportional to M, so the last column is the factor by which the stacked diode widens the allowed range of the
storage capacitor on the ripple side. The bound on the fall side (equation 4) does not depend on M.

The detector law below is the det step (det minus zb) against the differential peak at the rect pins, from
``signoff sim signoff/ook.toml det_law`` at each corner (schematic, ib of 10 uA, the rect pins driven through
400 ohm a side, zb from ota_buf).

.. list-table:: Detector law, step in mV
   :header-rows: 1

   * - Input (mV)
     - tt
     - ss_cold
     - ff_hot
   * - 20
     - 11
     - 21
     - 4
   * - 30
     - 24
     - 44
     - 9
   * - 49
     - 61
     - 108
     - 24
   * - 99
     - 203
     - 302
     - 90
   * - 148
     - 369
     - 374
     - 177
   * - 198
     - 479
     - 401
     - 272
   * - 297
     - 551
     - 426
     - 450
   * - 495
     - 593
     - 445
     - 616
   * - zb (V)
     - 0.098
     - 0.101
     - 0.093

The law is nearly square at small inputs and compresses near the top, where rect reaches its ceiling (1.72 V at
tt, 1.55 V at ss_cold). At ss_cold it reaches the window's upper tap only close to that ceiling.

AGC stages
----------

Each stage is an nfet_01v8 pair at L = 0.25 um with res_high_po loads, running at the current density of the bias
core's reference transistor, so gm times R_load follows the resistor corner. A switched degeneration resistor
between the split tails gives the 20 dB step without moving the operating point, and cross-coupled MOS
capacitors neutralise Cgd. The inputs are AC-coupled, and each stage's offset loop returns its own output to its
own gate bias, so the correction is input-referred and holds across a gain switch.

.. list-table:: AGC gain at 480 MHz in dB, stage 2 loaded by the rectifier (``signoff sim signoff/ook.toml agc_ac``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - stage 1 high gain
     - 17.70
     - 16.80
     - 17.24
   * - stage 1 step
     - 20.43
     - 19.28
     - 19.80
   * - stage 2 high gain
     - 17.96
     - 17.39
     - 17.91
   * - stage 2 step
     - 20.45
     - 19.02
     - 20.78
   * - 40 dB setting
     - 35.66
     - 34.19
     - 35.15

Neither stage reaches the planned 18 dB at every corner, and the low-gain state is about -2.5 dB rather than 0 dB.
The rectifier's gain makes up the level, so the -48 dBm step stays between about 50 and 130 mV.

Results
-------

The figures below come from the ``signoff run signoff/ook.toml`` that ``.ci/run`` made on a clean clone of commit
3cb4399, on the schematic. The README holds the row-by-row table of that run against the specification's limits.

.. list-table:: Chain figures per corner
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - bits right of 40 at -48 dBm (prbs48)
     - 40
     - 40
     - 40
   * - AGC output at -48 dBm, differential peak, mV (prbs48)
     - 76.0
     - 68.5
     - 67.7
   * - det step at -48 dBm, mV (prbs48)
     - 131.9
     - 146.6
     - 56.1
   * - supply current over the segment, mA (prbs48)
     - 3.79
     - 3.02
     - 5.02
   * - bits from the -48 to -8 dBm step to the final code (agcstep)
     - 12
     - 20
     - 11
   * - bits right of 40 after the step (agcstep)
     - 40
     - 40
     - 40
   * - upper tap trip at the 40 dB setting, dBm (hi40)
     - -41.2
     - -34.7
     - -37.2
   * - bits right of 40, 0.5 dB below the trip (hi40)
     - 40
     - 40
     - 40
   * - fall to 30 % of the step, ns (hi40)
     - 9.53
     - 13.43
     - 7.91
   * - lower tap release at the 20 dB setting, dBm (ripple)
     - -37.2
     - -46.4
     - -32.8
   * - ripple over the step, 0.5 dB above the release (ripple)
     - 0.072
     - 0.077
     - 0.119

The fall at ss_cold misses the 12.5 ns limit. At ss_cold the lower tap releases early, at -46.4 dBm, because held
overshoots in fast mode during acquisition and crosses the tap before det does.

The AGC window is about 16 dB wide at tt (the upper tap at -41.2 dBm at 40 dB, the lower at -37.2 dBm at 20 dB)
and at ff_hot, narrower than the 20 dB gain step, because the detector law is steeper than linear at small
inputs. A signal just above the upper tap therefore lands below the lower tap after the step and can hunt. No run
of this yet exists.

Offset over mismatch (offset bench, 30 samples at tt): the residual offset at the data decision, referred to det,
has a mean of -0.070 and a sigma of 0.139 of the -48 dBm step, so mean plus and minus 3 sigma spans -0.488 to
0.348 against the limit of plus and minus 0.1666. In block runs of an earlier detector the rectifier's idle
current against its replica's dominated the spread; this run does not split the contributions.
The same run put held 400 mV (sigma 13 mV) above zb where above trips.

The hold settles low after acquisition. In the prbs48 run at tt held sits about 63 % of the step above zb after
fast mode, because fast mode droops through its bleed during runs of zeros and the slow loop takes microseconds to
recover. mid is then near 30 % of the step, which still decodes every corner at -48 dBm.

.. image:: prbs48_tt.png

The plot shows the prbs48 bench at tt (``make plots``): det, held, mid and zb above, the sliced data below.

.. image:: det_law.png

The detector law at the three corners (``make plots``, det_law bench).
