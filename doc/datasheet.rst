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
current so that a copy of the detector's follower, driven from rect_idle, sits at ib times 12 kohm (0.13 V at
tt). The detector is an nfet_01v8_lvt follower charging a 0.7 pF MIM capacitor that discharges through about
6.1 kohm of res_high_po into zb, with a 0.5 uA idle sink and a second pole of about 1 ns before det.

DETECTOR_SECTION

Results
-------

RESULTS_SECTION
