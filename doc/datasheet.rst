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
loads and junction areas, before the core was drawn. Each table names the bench and the run that made it. The core
is now drawn and extracted, and the chain's figures on its extracted netlist (the -48 dBm step falls from 79 to
39 mV at tt) are in the README's table, from the CI run of commit 2255b65. The tables below have not been rerun
on the drawn core.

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

agc_ctrl synchronises above, below and data through two flip-flops each. A step down is taken when above is seen and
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
     - held and mid are preset to zb and the charger gate is parked, while the AGC offset loops settle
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

The below timer restarts after every gain change. When data stays low for 9 clocks of tracking (225 ns, longer
than the code's longest run of six zeros), held must sit above the one level, so the controller reruns clear and
acquire at the same gain. This release is armed again only once data has been high, so silence cannot restart
the sequence and below can still persist.

Detector
--------

The rectifier is a differential pair whose output is AC-coupled into a PMOS driver biased near cut-off, which
pushes one half-wave of current into its load at node rect. A bias loop inside the cell sets the driver's idle
current so that a copy of the detector's follower stack, driven from rect_idle, sits near 0.1 V, so the zero level
stays put over the corners although the follower's threshold does not. Both detectors' resistors return to
vss, so the follower also carries their current and zb sits near 60 mV at tt (rect_loop bench).

The detector is an nfet_01v8_lvt follower with its body at vss, over a stacked diode-connected native
nfet_03v3_nvt at L = 0.9 um. The native device stays in subthreshold near 0 V of Vgs, so it adds its own slope in
series, which raises the ideality factor M, while it costs little headroom. The storage node is a cap_mim_m3_1
capacitor discharged through res_high_po into vss, so the fall is exponential at any amplitude and the
detector's signal current stays off zb (the replica's resistor returns to vss too, so the zero level moves with
it), with a 4 uA idle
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
``signoff sim signoff/ook.toml det_law`` at each corner (``make plots``, schematic, ib of 10 uA, the rect pins
driven through 400 ohm a side, zb from ota_buf, both discharge resistors to vss).

.. list-table:: Detector law, step in mV
   :header-rows: 1

   * - Input (mV)
     - tt
     - ss_cold
     - ff_hot
   * - 10
     - 3.0
     - 3.9
     - 1.6
   * - 15
     - 6.2
     - 7.9
     - 3.0
   * - 20
     - 10.6
     - 12.8
     - 4.9
   * - 30
     - 22.2
     - 24.1
     - 10.3
   * - 49
     - 50.9
     - 48.4
     - 26.7
   * - 99
     - 116.8
     - 112.6
     - 90.0
   * - 148
     - 176.7
     - 178.7
     - 154.3
   * - 198
     - 233.4
     - 236.8
     - 203.6
   * - 247
     - 285.2
     - 276.2
     - 243.9
   * - 297
     - 330.3
     - 299.3
     - 278.4
   * - 396
     - 391.8
     - 324.3
     - 329.4
   * - 495
     - 420.0
     - 338.1
     - 357.6
   * - zb (V)
     - 0.057
     - 0.062
     - 0.045

The law is nearly square at small inputs and compresses near the top, where the diode load on the rectifier
output holds rect to 1.46 V at tt, 1.39 V at ss_cold and 1.18 V at ff_hot at the largest input. The upper tap
(248 mV above zb) lies below the top of the law at every corner.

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

These figures are from the first cut, before the estimated wire loads (a later ss_cold run gave a stage 2 step of
18.95 dB and 33.64 dB for the 40 dB setting). Neither stage reaches the planned 18 dB at every corner, and the low-gain state is about -2.5 dB rather than 0 dB.
The rectifier's gain makes up the level, so the -48 dBm step stays between about 50 and 130 mV.

Results
-------

The chain and block figures per corner are in ``doc/records.rst`` (Chain runs at the corners), from one
``signoff sim`` run of every bench with ``--samples 0`` on the schematic, and the README holds the row-by-row
table of that run against the specification's limits. In short, -48 dBm decodes 40 of 40 bits at every corner
with a step of 78, 61 and 51 mV at tt, ss_cold and ff_hot, the -48 to -8 dBm step settles in 11 to 17 bits, the
fall at the upper trip is at most 10.84 ns (ss_cold) and the ripple at the lower release at most 0.203 (ff_hot).

The AGC window is still narrower than the 20 dB gain step. The hunt bench puts the 40 dB setting's upper trip
3.9, 2.2 and 5.2 dB below the 20 dB setting's lower release at tt, ss_cold and ff_hot, so a level in that gap
steps down and back up (acquire from reset at -37.4 dBm at tt). The detector law is near square at the lower
tap (slope 1.4 to 1.9), which no choice of taps can close; ``doc/design_notes.rst`` gives the closure.

The offset row over 30 mismatch samples has no settled figure yet. The detector's own budget is 5.9 mV sigma
between main and replica, of which the rectifier's output devices carry about 94 %.

zb's peak-to-peak during the -48 dBm segment is 0.0018, 0.0007 and 0.0082 of the step at tt, ss_cold and ff_hot
against the 0.05 allowed (prbs48 at each corner on the schematic, with the rectifier's 100 um R9).

.. image:: prbs48_tt.png

The plot shows the prbs48 bench at tt (``make plots``): det, held, mid and zb above, the sliced data below.

.. image:: det_law.png

The detector law at the three corners (``make plots``, det_law bench).
