# writes the run-folder cases of the datasheet generator tests into tests/cases
#
# usage: tclsh tests/make_report_cases.tcl

set cases [file join [file dirname [info script]] cases]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# configuration: three corners and one row of each kind that the table shows
write_text [file join $cases report.toml] {kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_cold"
process = "ss"

[[corner]]
name = "ff_hot"
process = "ff"

[[spec]]
name = "bits"
figure = "link.correct_bits"
min = 40
about = "Bits right of the segment"

[[spec]]
name = "fall"
figure = "link.fall_ns"
max = 12.5
unit = "ns"
about = "Fall to 30 % of the step"

[[spec]]
name = "levels"
figure = "link.correct_bits"
min = 40
at = {level_dbm = [-48, -8]}
about = "Bits right at two levels"

[[spec]]
name = "offset"
figure = "offset.offset_ratio"
min = -0.1666
max = 0.1666
samples = 6
statistic = "3sigma"
about = "Residual offset over the step"

[[spec]]
name = "delay"
figure = "slicer.delay_ns"
max = 3
unit = "ns"
about = "Slicer delay"

[[spec]]
name = "model_step"
figure = "model.step_err_db"
max = 1
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "estimate"
figure = "noise.sens_est_dbm"
max = -54
unit = "dBm"
corners = ["tt"]
stretch = true
about = "Sensitivity estimated from .noise"
}

set table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
set table_rows {| Bits right of the segment | at least 40 | 39 |  | ff_hot | 39 | 40 | missed on the schematic |
| Fall to 30 % of the step | at most 12.5 | 10.66 | ns | ss_cold | 6.97 | 10.66 | met on the schematic |
| Bits right at two levels | at least 40 | 23 |  | ff_hot level_dbm=-8 | 23 | 40 | missed on the schematic |
| Residual offset over the step | at least -0.1666, at most 0.1666 | 0.41 |  | tt, 3sigma of 6 samples | -0.35 | 0.41 | missed on the schematic |
| Slicer delay | at most 3 | 2.66 | ns | ss_cold | 1.78 | 2.66 | met on the schematic |
| Model against transistors | at most 1 |  |  |  |  |  | not measured |
| Sensitivity estimated from .noise | at most -54 | -52.64 | dBm | tt | -52.64 | -52.64 | missed on the schematic (stretch) |
}
set values {row,where,value,unit,netlist
bits,tt,40,,schematic
bits,ss_cold,40,,schematic
bits,ff_hot,39,,schematic
fall,tt,8.47,ns,schematic
fall,ss_cold,10.66,ns,schematic
fall,ff_hot,6.97,ns,schematic
levels,tt level_dbm=-48,40,,schematic
levels,tt level_dbm=-8,40,,schematic
levels,ss_cold level_dbm=-48,40,,schematic
levels,ss_cold level_dbm=-8,40,,schematic
levels,ff_hot level_dbm=-48,40,,schematic
levels,ff_hot level_dbm=-8,23,,schematic
offset,"tt, 3sigma of 6 samples",-0.35,,schematic
offset,"tt, 3sigma of 6 samples",0.41,,schematic
delay,tt,1.91,ns,schematic
delay,ss_cold,2.66,ns,schematic
delay,ff_hot,1.78,ns,schematic
estimate,tt,-52.64,dBm,schematic
}

# a run of the chain benches on the extracted core and of the slicer bench on its schematic
set run [file join $cases report_run]
write_text [file join $run spec table.md] "$table_header$table_rows"
write_text [file join $run spec values.csv] $values
foreach folder {link/tt offset/tt_sample_1} {
    write_text [file join $run spec $folder cells.spice] \
        "* The cells of bench [file dirname $folder]\n* ook_core, extracted by Magic\n.subckt ook_core vdd vss\n.ends\n"
}

# a netlist that the project extracted and merged, as the chain benches now simulate
write_text [file join $run spec noise tt cells.spice] \
    "* The cells of bench noise\n* ook_core, extracted by the project\n* ook_core\n.subckt ook_core vdd vss\n.ends\n"
write_text [file join $run spec slicer tt cells.spice] \
    "* The cells of bench slicer\n* slicer\n.subckt slicer vdd vss\n.ends\n.subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n* bias\n.subckt bias vdd vss\n.ends\n"

# offset samples with the post script's output in post.log, as signoff leaves it: three settled figures, one
# post script that stopped before the figure, one that stopped after it, one sample without a post log
set trace "\n    while executing\n\"error \\\"signal never rises\\\"\"\n"
foreach {sample text} [list \
    1 "zero_drift = 0.00000\noffset_ratio = 0.10\n" \
    2 "offset_ratio = -0.02\n" \
    3 "mid_drift = 0.07334\nmid is not settled between 2.9e-06 and 3.2e-06 s$trace" \
    4 {} \
    5 "offset_ratio = 0.04\nstep_mv = 39.2\n" \
    6 "offset_ratio = 0.50\nsignal never rises above 0.9 after 3.8e-6$trace"] {
    set folder [file join $run spec offset tt_sample_$sample]
    write_text [file join $folder run.log] "No. of Data Rows : 96027\n"
    if {$text ne {}} {
        write_text [file join $folder post.log] $text
    }
}

# broken runs
set garbled [file join $cases report_garbled]
write_text [file join $garbled spec table.md] "$table_header$table_rows"
write_text [file join $garbled spec values.csv] [string map {"fall,ss_cold,10.66" "fall,ss_cold,10.6x"} $values]
write_text [file join $garbled spec offset tt_sample_1 post.log] "offset_ratio = 0.1.2\n"

set cut [file join $cases report_cut_table]
write_text [file join $cut spec table.md] "$table_header| Bits right of the segment | at least 40 | 39 |\n"
write_text [file join $cut spec values.csv] $values

set missing [file join $cases report_missing]
write_text [file join $missing spec values.csv] $values
