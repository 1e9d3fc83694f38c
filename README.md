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
drives the analog pins through kit buffer cells. The testbenches are plain ngspice decks in `benches/`, with their
measurements in Tcl under `benches/post/` and `benches/lib/`. The datasheet is `doc/datasheet.rst`. The design
failures met so far and their fixes are in `doc/design_notes.rst`, the review findings in `doc/design_review.rst`,
and the long records and crossing runs in `doc/records.rst`.

## Results

The table comes from the clean-clone `.ci/run` of commit 2255b65 (`signoff run signoff/ook.toml` and
`signoff/ook_core.toml`, 4217 s in all). The chain benches simulate ook_core as extracted from its layout
(capacitance only) with the schematics of the AGC stages, the slicers and the bias cell, and the block benches
simulate the leaf schematics (`doc/records.rst` lists the netlists of each bench). signoff words the status
"met on the schematic" for the chain rows because only ook_core has a layout. Rows marked (own) are the
project's, in `signoff/ook.toml` and `signoff/ook_core.toml`; the others are the specification's, in the locked
limits files.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt: bits right of the -48 dBm segment, typical corner | at least 40 | 40 | | | met |
| main: the same at every corner | at least 40 | 40 | 40 | 40 | met |
| ber_m48: the same with the core extracted | at least 40 | 40 | 40 | 40 | met |
| agc_settle: bits from a -48 to -8 dBm step to the final code | at most 32 | 12 | 20 | 11 | met |
| agc_after_step: bits right of the segment after that step | at least 40 | 40 | 40 | 40 | met |
| ber_hi40: bits right at the 40 dB setting's strongest input | at least 40 | 40 | 40 | 40 | met |
| fall_hi40: fall to 30 % of the step there (ns) | at most 12.5 | 8.47 | 10.66 | 6.97 | met |
| ripple_lo: ripple over the step at the weakest input | at most 0.25 | 0.078 | 0.042 | 0.213 | met |
| offset: residual offset over the -48 dBm step, 3 sigma of 30 samples | -0.1666 to 0.1666 | 3 of 30 samples settled | | | pending |
| supply: mean supply current (mA) | at most 8 | 3.67 | | | met |
| model_step: model against transistors (dB) | at most 1 | | | | not built |
| ota_pm: each OTA in its own loop (deg) | at least 60 | 74.1 | 73.7 | 71.0 | met (schematic) |
| agc_loop_pm: each AGC offset loop (deg) | at least 60 | 79.2 | 78.8 | 81.3 | met (schematic) |
| startup: bias start-up after the supply ramp (us) | at most 2 | 0.57 | 0.60 | 0.56 | met (schematic) |
| logic_bench, logic_reset, flow_route, flow_derate, slack_slow, slack_fast | at most 0, 0 and 0, at least 5 %, 0 ns and 0 ns | 0, 0, 0, 5 %, 0.363 ns, 0.151 ns | | | met in `signoff sim` of logic and flow on commit 28ae952, not part of the CI run above |
| sens_m54 (stretch): bits right at -54 dBm | at least 40 | 40 | | | met |
| sens_estimate (stretch): sensitivity from .noise | at most -54 dBm | | | | not built |
| core_fall (own, ook_core alone): fall at the core's own upper trip (ns) | at most 12.5 | 7.25 | 9.07 | 5.90 | met |
| acquire_bits (own): bits right 64 bits after reset, 11 levels | at least 40 | 40 | 40 | 23 to 40 | missed at 4 levels at ff_hot |
| acquire_code_holds (own): code holds through that segment | 1 | 1 | 1 | 0 or 1 | missed at 3 levels at ff_hot |
| acquire_extra_changes (own): gain changes less the final code | at most 0 | 0 | 0 | 0 to 2 | missed at 3 levels at ff_hot |
| drop_0db (own): bits from a drop within the 0 dB setting to 40 right bits | at most 32 | 80 | 80 | 80 | missed |
| drop_20db (own): the same for the drop from -17.4 to -39.5 dBm | at most 32 | 80 | 80 | 80 | missed |
| drop_step_up (own): from a -8 to -30 dBm drop through one step up | at most 128 | 51 | 105 | 43 | met |
| drop_step_down (own): from a -30 to -8 dBm rise through one step down | at most 32 | 0 | 5 | 0 | met |
| zb_ripple (own): zb peak-to-peak over the -48 dBm step | at most 0.05 | 0.039 | 0.033 | 0.053 | missed at ff_hot |
| hunt_margin (own): upper trip less the next setting's lower release (dB) | at least 2 | no release | no release | no release | not measured |
| hunt_margin_mc_40, hunt_margin_mc_20 (records): 3 sigma over 30 samples (dB) | at least 0 | not run | | | `make record-hunt-mc`, outside CI |
| slicer_delay_lo, slicer_delay_hi (own): at 0.1 and 0.65 V common mode (ns) | at most 3 | 1.91, 2.14 | 2.26, 2.66 | 2.36, 1.78 | met (schematic) |
| slicer_supply (own): one slicer with its bias (uA) | at most 150 | 101 | 76 | 140 | met (schematic) |
| rect_loop_pm (own): rectifier bias loop (deg) | at least 60 | 112.5 | 112.3 | 74.5 | met (schematic) |

The -48 dBm det step in the same run is 39.2, 29.3 and 23.9 mV on the extracted core, against 79.2, 61.8 and
52.6 mV on the schematic (prbs48 on commit 4de53de).

What is not met or not built stands in `signoff/pending`, which every run prints. The main gaps are an AGC window
that is still narrower than the 20 dB gain step (so levels in the gap hunt, and a drop can land outside a
setting), the offset over mismatch, the hold's settling after fast mode, the gain that the rectifier loses to its
wiring, and the detector model.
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

A clean-clone `.ci/run` took 4217 s on this machine's 8 cores, of which the sign-off spec run took 3858 s with the
offset row's 30 mismatch samples. `make records` and `make crossings` run the long records and the crossing corners outside CI.
`make logic` runs the controller's self-checking bench and reset test in Icarus (about 17 s), and `make flow` takes
agc_ctrl through the stock OpenROAD flow on sky130hd into `build/flow` (about 2.5 minutes on 2 cores). Both are
also the command benches logic and flow of `signoff/ook.toml`, and `doc/design_notes.rst` (Controller verification)
describes them.

`make test` needs `signoff`, the sign-off command installed on the machine, besides ngspice 45, xschem, Magic,
Icarus Verilog, tclsh and gnuplot (`.ci/run` installs gnuplot from Debian's packages). Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which the run prints, with its reason.
