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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the EDA tools of this project's machine image:

    make demo    # the -48 dBm link at typical, plotted to build/demo/prbs48.png
    make test    # the measurement tests, then the sign-off of every configuration in signoff/

`make test` needs `signoff`, the sign-off command installed on the machine, besides ngspice 45, xschem, Icarus
Verilog, tclsh and gnuplot (`.ci/run` installs gnuplot from Debian's packages). Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which the run prints, with its reason.
