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

The table comes from the clean-clone `.ci/run` of commit c163ef9 (`signoff run signoff/ook.toml` and
`signoff/ook_core.toml`). The chain benches simulate ook_core as extracted from its layout (capacitance only, with
its parallel fingers merged by `make extracted`) with the schematics of the AGC stages, the slicers and the bias
cell, the block benches simulate the leaf schematics (`doc/records.rst` lists the netlists of each bench), the
model bench compares the detector's Verilog-A
model with block runs of the rect and pkdet schematics, and the logic and flow benches run the controller's RTL
and its stock flow. signoff words the status "met on the schematic" for every row of `signoff/ook.toml` because
only ook_core has a layout. Rows marked (own) are the project's, in `signoff/ook.toml` and
`signoff/ook_core.toml`; the others are the specification's, in the locked limits files.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt: bits right of the -48 dBm segment, typical corner | at least 40 | 40 | | | met |
| main: the same at every corner | at least 40 | 40 | 40 | 40 | met |
| ber_m48: the same with the core extracted | at least 40 | 40 | 40 | 40 | met |
| agc_settle: bits from a -48 to -8 dBm step to the final code | at most 32 | 12 | 20 | 11 | met |
| agc_after_step: bits right of the segment after that step | at least 40 | 40 | 40 | 40 | met |
| ber_hi40: bits right at the 40 dB setting's strongest input | at least 40 | 40 | 40 | 40 | met |
| fall_hi40: fall to 30 % of the step there (ns) | at most 12.5 | 8.47 | 10.66 | 6.97 | met |
| ripple_lo: ripple over the step at the weakest input | at most 0.25 | 0.078 | 0.042 | 0.212 | met |
| offset: residual offset over the -48 dBm step, 3 sigma of 30 samples | -0.1666 to 0.1666 | 2 of 30 samples gave a figure | | | pending |
| supply: mean supply current (mA) | at most 8 | 3.67 | | | met |
| model_step: model against transistors, -48 to -8 dBm (dB) | at most 1 | 0.214 | 0.501 | 0.700 | met (model) |
| ota_pm: each OTA in its own loop (deg) | at least 60 | 74.1 | 73.7 | 71.0 | met (schematic) |
| agc_loop_pm: each AGC offset loop (deg) | at least 60 | 79.2 | 78.8 | 81.3 | met (schematic) |
| startup: bias start-up after the supply ramp (us) | at most 2 | 0.57 | 0.60 | 0.56 | met (schematic) |
| logic_bench: failures of the controller's bench | at most 0 | 0 | | | met (RTL) |
| logic_reset: unknown outputs after reset | at most 0 | 0 | | | met (RTL) |
| flow_route: routing violations after the stock flow | at most 0 | 0 | | | met |
| flow_derate: derate in the flow's timing (%) | at least 5 | 5 | | | met |
| slack_slow, slack_fast: worst slack at the slow and fast corners (ns) | at least 0 | 0.363, 0.151 | | | met |
| sens_m54 (stretch): bits right at -54 dBm | at least 40 | 40 | | | met |
| sens_estimate (stretch): sensitivity estimated from .noise (dBm) | at most -54 | -52.64 | | | missed (estimate, extracted core) |
| model_m_diode (own): M of the stack over M of the follower alone | at least 1.1 | 1.58 | 1.81 | 1.27 | met (schematic) |
| model_rc_fall (own): RC of the detector's fall (ns) | at most 10.38 | 8.73 | 10.25 | 7.36 | met (schematic) |
| model_rc_ripple (own): RC less the ripple bound (ns) | at least 0 | 6.13 | 6.46 | 7.36 | met (schematic) |
| acquire_bits (own): bits right 64 bits after reset, 11 levels | at least 40 | 40 | 40 | 23 to 40 | missed at 4 levels at ff_hot |
| acquire_code_holds (own): code holds through that segment | 1 | 1 | 1 | 0 or 1 | missed at 3 levels at ff_hot |
| acquire_extra_changes (own): gain changes less the final code | at most 0 | 0 | 0 | 0 to 2 | missed at 3 levels at ff_hot |
| drop_0db (own): bits from a drop within the 0 dB setting to 40 right bits | at most 32 | 80 | 80 | 80 | missed |
| drop_20db (own): the same for the drop from -17.4 to -39.5 dBm | at most 32 | 80 | 80 | 80 | missed |
| zb_ripple (own): zb peak-to-peak over the -48 dBm step | at most 0.05 | 0.039 | 0.033 | 0.053 | missed at ff_hot |
| drop_step_up (own): from a -8 to -30 dBm drop through one step up | at most 128 | 51 | 105 | 43 | met |
| drop_step_down (own): from a -30 to -8 dBm rise through one step down | at most 32 | 0 | 5 | 0 | met |
| slicer_delay_lo, slicer_delay_hi (own): at 0.1 and 0.65 V common mode (ns) | at most 3 | 1.91, 2.14 | 2.26, 2.66 | 2.36, 1.78 | met (schematic) |
| slicer_supply (own): one slicer with its bias (uA) | at most 150 | 101 | 76 | 140 | met (schematic) |
| rect_loop_pm (own): rectifier bias loop (deg) | at least 60 | 112.5 | 112.3 | 74.5 | met (schematic) |

Every figure above is from the CI run of c163ef9, whose spec check ended OPEN with every failure on the
pending list and whose faults check passed; `signoff/ook_core.toml` ended SIGNOFF PASS. Its figures equal those
of the CI run of da2b06d wherever both have them, although the chain benches now step at most 70 ps and simulate
the merged core (`doc/records.rst`, Time step of the chain benches).

| Row (CI of c163ef9) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| hunt_margin (own): upper trip less the next setting's lower release (dB) | at least 2 | no release | no release | no release | not measured |
| core_fall (own, ook_core alone): fall at the core's own upper trip (ns) | at most 12.5 | 7.25 | 9.07 | 5.90 | met |

The -48 dBm det step in the same run is 39.2, 29.3 and 23.9 mV on the extracted core, against 79.2, 61.8 and
52.6 mV on the schematic (prbs48 on commit 4de53de).

What is not met or not built stands in `signoff/pending`, which every run prints. The main gaps are an AGC window
that is still narrower than the 20 dB gain step (so levels in the gap hunt, and a drop can land outside a
setting), the offset over mismatch, the hold's settling after fast mode, and the gain that the rectifier loses to
its wiring. The records on the model chain show the same window gap at every corner (`doc/records.rst`).
`doc/records.rst` holds the per-level figures, the long records, the crossings and the layout checks.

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

The plot is `make plots` output of the `prbs48` bench at tt on commit 2255b65 (extracted core): det, held, mid and
zb above, the sliced data below.

## Use

Two commands do all the set-up on a fresh machine with the EDA tools of this project's machine image:

    make demo    # the -48 dBm link at typical, plotted to build/demo/prbs48.png
    make test    # the measurement tests, then the sign-off of every configuration in signoff/

The clean-clone `.ci/run` of commit c163ef9 took 5563 s on this machine's 8 cores with nothing else running, of
which the sign-off spec run of `signoff/ook.toml` took 4747 s; that is within CI's two hours but far over the 30
minutes that CI aims at. The runs before it took 4217 s (2255b65) and did not finish within two hours (2236ee4),
because eight ngspice runs give only about 3.9 times the throughput of one here (`doc/records.rst`, CI load on
this machine). The slowest benches are offset (30 mismatch samples of the whole chain, about 350 s each) and
acquire (11 levels at three corners, about 380 s each). `make records` and `make crossings` run the long records and the crossing corners outside CI, and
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
