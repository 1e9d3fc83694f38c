# hurdle-peak

hurdle-peak is the OOK demodulator of a capsule-endoscope image-link receiver, designed at transistor level on
the SKY130 PDK. It takes a 480 MHz carrier from -48 dBm to -8 dBm through a 50 ohm source and returns 40 Mb/s NRZ
data at full swing, from one supply of 1.62 V to 1.98 V, at 0 to 70 C.

```
rfin ──┬──[agc_stage1]──[agc_stage2]══[rect]══ rect ──[pkdet main]────── det ──┬──────────────[slicer]── data
 50 Ω  │     lo1 │ dc loop   lo2 │ dc loop     ║                  R to vss     ├──[ota_hold]── held ──┐
 term  │                                rect_idle ──[pkdet replica]── rep ──[ota_buf]── zb ───────────┤
       │                                                       mid = (held + zb) / 2 ─────────────────┘── slicer ref
       │    [bias] constant-gm core, start-up, mirrors   held vs tap_hi ──[slicer]── above
       │    iref 10 µA feeds the window ladder above zb  held vs tap_lo ──[slicer]── below
       └── agc_ctrl (SystemVerilog, 40 MHz) reads above, below and data, drives lo1, lo2, clr, fast and gain[1:0]
```

The leaf cells are xschem schematics in `xschem/`. The levels above them are SPICE in `spice/` (`ook_core`,
`ook_afe`, `ook_rx`). The controller is `rtl/agc_ctrl.sv`, which runs in ngspice through d_cosim and Icarus and
drives the analog pins through kit buffer cells. Its testbench and reset test are in `rtl/bench/`, and its
OpenROAD flow in `flow/`. The detector's Verilog-A model for OpenVAF is `model/pkdet.va`.
The testbenches are plain ngspice decks in `benches/`, with their
measurements in Tcl under `benches/post/` and `benches/lib/`. The datasheet is `doc/datasheet.rst`. The design
failures met so far and their fixes are in `doc/design_notes.rst`, the review findings in `doc/design_review.rst`,
and the long records and crossing runs in `doc/records.rst`.

## Results

The table comes from `signoff run signoff/ook.toml` and `signoff/ook_core.toml` in the clean-clone CI of commit
2ef3e4f, the design of commit a0faadd. The chain benches simulate ook_core
as extracted from its layout (capacitance only, with its parallel fingers merged by `make extracted`) with the schematics of the AGC stages, the slicers and the bias
cell, the block benches simulate the leaf schematics (`doc/records.rst` lists the netlists of each bench), the
model bench compares the detector's Verilog-A model with block runs of the rect and pkdet schematics, and the
logic and flow benches run the controller's RTL and its stock flow. signoff words the status "met on the
schematic" for every row of `signoff/ook.toml` because only ook_core has a layout. Rows marked (own) are the
project's, in `signoff/ook.toml` and `signoff/ook_core.toml`; the others are the specification's, in the locked
limits files. `doc/results_table.rst` holds every row of the same run with its full wording.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt: bits right of the -48 dBm segment, typical corner | at least 40 | 40 | | | met |
| main, ber_m48: the same at every corner, core extracted | at least 40 | 40 | 40 | 40 | met |
| agc_settle: bits from a -48 to -8 dBm step to the final code, over 220 bits | at most 32 | 12 | 19 | 11 | met |
| agc_after_step: bits right of the segment after that step | at least 40 | 40 | 40 | 40 | met |
| ber_hi40: bits right at the 40 dB setting's strongest input | at least 40 | 40 | 40 | 40 | met |
| fall_hi40: fall to 30 % of the step there (ns) | at most 12.5 | 8.76 | 11.57 | 7.39 | met |
| ripple_lo: ripple over the step at the weakest input | at most 0.25 | 0.063 | 0.049 | 0.162 | met |
| offset: residual offset over the -48 dBm step, 3 sigma of 30 samples | -0.1666 to 0.1666 | 14 of 30 settled, mean -0.156, sigma 0.126 | | | missed |
| supply: mean supply current (mA) | at most 8 | 4.84 | | | met |
| model_step: model against transistors, -48 to -8 dBm (dB) | at most 1 | 0.820 | 4.271 | 2.469 | missed at ss_cold and ff_hot |
| ota_pm: each OTA in its own loop, lowest (deg) | at least 60 | 62.3 | 61.2 | 63.8 | met |
| agc_loop_pm: each AGC offset loop, lowest (deg) | at least 60 | 79.2 | 78.8 | 81.3 | met |
| startup: the bias cell's outputs after the supply ramp (us) | at most 2 | 0.571 | 0.598 | 0.561 | met |
| logic_bench, logic_reset: failures, unknown outputs after reset | 0 | 0, 0 | | | met (RTL) |
| flow_route, flow_derate: routing violations, derate (%) | 0, at least 5 | 0, 5 | | | met |
| slack_slow, slack_fast: worst slack at the slow and fast corners (ns) | at least 0 | 0.487, 0.122 | | | met |
| sens_m54 (stretch): bits right at -54 dBm | at least 40 | 40 | | | met |
| sens_estimate (stretch): sensitivity estimated from .noise (dBm) | at most -54 | -55.97 | | | met (estimate) |
| hunt_margin (own): upper trip less the next setting's lower release, 40/20 and 20/0 dB (dB) | at least 2 | no release, -6.43 | no release | no release | missed |
| hold_error_m48, _20db, _0db (own): held against det's one level when fast mode ends (%) | -4 to 4 | -3.7, -3.3, -2.7 | +8.7, +7.3, +0.3 | +3.0, +3.9, +7.3 | missed at ss_cold (-48, -30 dBm) and ff_hot (-8.8 dBm) |
| hold_kick_m48 (own): move of held in the 100 ns after fast mode (%) | at most 10 | 19.5 | 7.6 | 30.8 | missed at tt and ff_hot |
| hold_drift (own): held's drift with data high, 30 samples (mV/us) | -0.5 to 0.5 | -3.47 to 10.13 | | | missed in 28 samples |
| idle_data_offset, idle_data_reset (own): data runs with no carrier | 0 | 0 | 0 | 0 | met |
| zb_ripple (own): zb peak-to-peak over the -48 dBm step | at most 0.05 | 0.0199 | 0.0312 | 0.0358 | met |
| step_m48 (own): -48 dBm det step on the extracted core (mV) | at least 45 (70 at tt) | 111.8 | 88.3 | 99.0 | met |
| slicer_delay_lo, slicer_delay_hi (own): at 0.1 and 0.65 V common mode, worst (ns) | at most 3 | | | | met, 2.36 and 2.66 |
| slicer_supply (own): one slicer with its bias (uA) | at most 150 | | | 139.9 | met |
| rect_loop_pm (own): rectifier bias loop (deg) | at least 60 | 78.6 | 85.4 | 90.0 | met |
| model_m_diode, model_rc_fall, model_rc_ripple (own) | | | | | met |

The AGC code also holds for 800 bits after the -48 to -8 dBm step, settling in 12, 19 and 11 bits at tt,
ss_cold and ff_hot (`make record-agc-hold` on commit a0faadd, `doc/records.rst`).

In the clean-clone CI of commit 2ef3e4f, `signoff/ook.toml` ended SIGNOFF OPEN with every failure on
`signoff/pending` and its faults check passing, and `signoff/ook_core.toml` ended SIGNOFF PASS (DRC, LVS, extraction, the core bench on the extracted core and its
layout fault). The startup row covers the bias cell's outputs into diode loads; the zero bus settles later, so
rst_n must stay low for 4 us after power-up (`doc/datasheet.rst`, Operating conditions). Acquisition from reset
at 11 levels and the drops within a setting are make targets of the records (`make record-acquire`, `make
record-drop`), whose results are in `doc/records.rst`.

What is not met or not built stands in `signoff/pending`, which every run prints. The main gaps are an AGC window
that is still narrower than the 20 dB gain step (so levels in the gap hunt, and a drop can land outside a
setting), the offset over mismatch, which held's landing and drift after fast mode now set more than the detector
does, the hold's landing at ss_cold and ff_hot, and the model's match at ss_cold and ff_hot. ook_core covers
107,590 um2 (416 by 258 um).

The detector core is drawn by `layout/ook_core.tcl` from the PDK's Magic device generators, as four blocks (the
detector block with rect and both detectors, ota_buf, ota_hold, and the core's capacitors, resistors and
switches) that the top cell ook_core places in a row and joins on channel tracks above them. `make layout` writes
them under `build/layout/`. `signoff/ook_core.toml` checks DRC (Magic and KLayout), LVS and the extraction of
ook_core, and its core bench runs on the extracted netlist. In `signoff/ook.toml` ook_core is listed with its
layout, so the chain benches simulate the extracted core with its wiring capacitance, while the block benches
simulate the leaf schematics. `make layout-plot` draws a cell of `build/layout/` as `doc/ook_core.png` (or
`CELL=ook_det` for `doc/ook_det.png`), 800 pixels on its long side.

![ook_core layout](doc/ook_core.png)

![the -48 dBm link at tt](doc/prbs48_tt.png)

The plot is `make plots` output on commit 50ca7d1 (`tools/plot_link.tcl` on the prbs48 run of `make demo` at tt,
extracted core): det, held, mid and zb above, the sliced data below. data is high from about 20 to 80 ns while
the supply and bias settle, before the controller leaves reset at 150 ns.

## Use

Two commands do all the set-up on a fresh machine with the EDA tools of this project's machine image:

    make demo    # the -48 dBm link at typical, plotted to build/demo/prbs48.png
    make test    # the measurement tests, then the sign-off of every configuration in signoff/

The clean-clone `.ci/run` of commit 2ef3e4f took 2092 s with nothing else running (`.ci/run` printed a `make
test` time of 2088 s), of which the sign-off spec run of `signoff/ook.toml` took 1778 s and the core bench of
`signoff/ook_core.toml` 191 s, against 1422 s on 658c186, before the slow-mode input switches of a0faadd. The machine reports 8 cores with one thread each. The clean-clone CI of d6937a6 took about 4,960 s on the machine as it was then,
where eight ngspice runs gave only about 3.9 times the throughput of one (`doc/records.rst`, CI load on this
machine), and its core bench ran on the unmerged extraction for about 1,050 s. The slowest bench is offset: its
30 mismatch samples of the whole chain to 4.75 us took about 324 s each in the CI of 2ef3e4f (187 s in that of
658c186), and agcstep took about 450 s a corner. That puts CI over 30 minutes; the chain runs slowed with the
slow-mode input switches of a0faadd, and why was not looked into. Acquisition from reset at 11 levels and the four drops within a setting, at
every corner, took 20,500 s of run time in the CI of f3d72ae and now run outside CI as `make record-acquire` and
`make record-drop`. `make records` and `make crossings` run the long records and the crossing corners outside CI (both
ran on commit b72675d, `doc/records.rst`), `make record-power-up` runs the chain from a supply ramp with rst_n
held low, and
`make record-model` runs the model chain of the records (`doc/records.rst`, Records on the model). `make logic`
runs the controller's self-checking bench and reset test in Icarus (about 17 s), `make flow` takes agc_ctrl through
the stock OpenROAD flow on sky130hd into `build/flow` (about 2.5 minutes on 2 cores), and `make window` draws the
storage-capacitor window from the model bench. `doc/design_notes.rst` describes the detector model, the
controller's verification and the noise estimate.

`make test` needs `signoff`, the sign-off command installed on the machine, besides ngspice 45, xschem, Magic,
Icarus Verilog, OpenVAF, Yosys, OpenROAD with the flow scripts in `$FLOW_HOME`, tclsh and gnuplot
(`.ci/run` installs gnuplot from Debian's packages). Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which the run prints, with its reason.
