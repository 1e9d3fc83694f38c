# hurdle-peak

hurdle-peak is the OOK demodulator of a capsule-endoscope image-link receiver, designed at transistor level on
the SKY130 PDK. It takes a 480 MHz carrier from -48 dBm to -8 dBm through a 50 ohm source and returns 40 Mb/s NRZ
data at full swing, from one supply of 1.62 V to 1.98 V, at 0 to 70 C.

```
rfin ──┬──[agc_stage1]──[agc_stage2]══[rect]══ rect ──[pkdet main]────── det ──┬──────────────[slicer]── data
 50 Ω  │     lo1 │ dc loop   lo2 │ dc loop     ║                  R to zb      ├──[ota_hold]── held ──┐
 term  │                                rect_idle ──[pkdet replica]── rep ──[ota_buf]── zb ───────────┤
       │                                                       mid = (held + zb) / 2 ─────────────────┘── slicer ref
       │    [bias] constant-gm core, start-up, mirrors   held vs tap_hi ──[slicer]── above
       │    iref 10 µA feeds the window ladder above zb  held vs tap_lo ──[slicer]── below
       └── agc_ctrl (SystemVerilog, 40 MHz) reads above and below, drives lo1, lo2, clr, fast and gain[1:0]
```

The leaf cells are xschem schematics in `xschem/`. The levels above them are SPICE in `spice/` (`ook_core`,
`ook_afe`, `ook_rx`). The controller is `rtl/agc_ctrl.sv`, which runs in ngspice through d_cosim and Icarus and
drives the analog pins through kit buffer cells. The testbenches are plain ngspice decks in `benches/`, with their
measurements in Tcl under `benches/post/` and `benches/lib/`. The datasheet is `doc/datasheet.rst`.

## Results

The table is `spec/table.md` of the `signoff run signoff/ook.toml` that `.ci/run` made on a clean clone of
commit 3cb4399. Every figure in it is from the schematic netlists (no layout exists yet), so the rows that ask for the
extracted core are held to the schematic for now and their extracted form is on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bits decoded right of the 40-bit PRBS7 segment at -48 dBm, typical corner | at least 40 | 40 |  | tt | 40 | 40 | met on the schematic |
| Bits decoded right of the 40-bit PRBS7 segment at -48 dBm, every corner, on transistors | at least 40 | 40 |  | tt | 40 | 40 | met on the schematic |
| Bits decoded right of the 40-bit PRBS7 segment (runs of 7 ones and 6 zeros) at -48 dBm, core extracted | at least 40 | 40 |  | tt | 40 | 40 | met on the schematic |
| Bits from a -48 to -8 dBm step until the AGC code is final, on transistors with the logic acting | at most 32 | 20 |  | ss_cold | 11 | 20 | met on the schematic |
| Bits decoded right of the 40-bit segment after the AGC has settled at -8 dBm, logic acting | at least 40 | 40 |  | tt | 40 | 40 | met on the schematic |
| Bits decoded right of the segment at the strongest input that the 40 dB setting accepts, on transistors | at least 40 | 40 |  | tt | 40 | 40 | met on the schematic |
| Fall from the one level to within 30% of the zero level at that input, extracted | at most 12.5 | 13.434 | ns | ss_cold | 7.911 | 13.434 | missed on the schematic |
| Carrier ripple over the step at the weakest amplitude that any gain setting passes, extracted | at most 0.25 | 0.1187 |  | ff_hot | 0.0724 | 0.1187 | met on the schematic |
| Residual offset at the slicer over the -48 dBm step, referred to the detector output, mean and 3 sigma, after cancellation, untrimmed | at least -0.1666, at most 0.1666 | -0.48829 |  | tt, 3sigma of 30 samples | -0.48829 | 0.34809 | missed on the schematic |
| Mean supply current over the -48 dBm segment, typical corner | at most 8 | 3.7851 | mA | tt | 3.7851 | 3.7851 | met on the schematic |
| Largest difference of the detector step between the Verilog-A model and the transistors, -48 to -8 dBm | at most 1 |  | dB |  |  |  | not measured |
| Phase margin of each OTA in its own loop (peak hold, zero-level buffer) | at least 60 | 73.983 | deg | ss_cold | 73.983 | 99.335 | met on the schematic |
| Phase margin of each AGC stage's offset-cancelling DC loop, at every gain setting | at least 60 | 78.882 | deg | ss_cold | 78.882 | 180 | met on the schematic |
| Time from the supply reaching 90 % to every bias branch within 5 % of its final current, after a 10 us supply ramp | at most 2 | 0.59817 | us | ss_cold | 0.56091 | 0.59817 | met on the schematic |
| Failures of the controller's self-checking bench around the chain's model | at most 0 |  |  |  |  |  | not measured |
| Controller outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| On-chip-variation derate applied in the flow's slow and fast timing | at least 5 |  | % |  |  |  | not measured |
| Worst setup or hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Bits decoded right of the segment at -54 dBm, typical corner, extracted | at least 40 | 40 |  | tt | 40 | 40 | met on the schematic (stretch) |
| Sensitivity estimated from .noise (an estimate, not a simulation of errors) | at most -54 |  | dBm |  |  |  | not measured (stretch) |

What is not met or not built stands in `signoff/pending`, which every run prints. The main gaps are the core
layout and everything extracted, the detector model, the controller's bench and flow, the planted faults, the
offset over mismatch, the fall at ss_cold, and an AGC window narrower than the gain step.

![the -48 dBm link at tt](doc/prbs48_tt.png)

The plot is `make plots` output of the `prbs48` bench at tt (schematic): det, held, mid and zb above, the sliced
data below.

## Use

Two commands do all the set-up on a fresh machine with the EDA tools of this project's machine image:

    make demo    # the -48 dBm link at typical, plotted to build/demo/prbs48.png
    make test    # the measurement tests, then the sign-off of every configuration in signoff/

A whole `.ci/run` on a clean clone took 529 s of `make test` (8 min 52 s in all, with the package install) on
this machine's 8 cores; the sign-off run alone takes about 8 minutes.

`make test` needs `signoff`, the sign-off command installed on the machine, besides ngspice 45, xschem, Icarus
Verilog, tclsh and gnuplot (`.ci/run` installs gnuplot from Debian's packages). Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which the run prints, with its reason.
