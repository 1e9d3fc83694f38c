kind = "models"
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
