kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["cml_dff_di_1", "cml_bias"]

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "ss"
process = "ss"
hbt = "wcs"
vdd = 3.135
temp = 125

[[spec]]
name = "cml_dff_di_1_swing"
figure = "cml_dff_di_1.swing_v"
cell = "cml_dff_di_1"
min = 0.25
max = 0.36
unit = "V"
about = "single-ended output swing"

[[spec]]
name = "cml_dff_di_1_tail_low"
figure = "cml_dff_di_1.tail_min_ma"
cell = "cml_dff_di_1"
min = 0.45
unit = "mA"
about = "least tail current"

[[spec]]
name = "cml_dff_di_1_tail_high"
figure = "cml_dff_di_1.tail_max_ma"
cell = "cml_dff_di_1"
max = 0.55
unit = "mA"
about = "greatest tail current"

[[spec]]
name = "cml_dff_di_1_vce"
figure = "cml_dff_di_1.vce_max_v"
cell = "cml_dff_di_1"
max = 1.6
unit = "V"
about = "greatest Vce"
corners = ["ss"]
reason = "binds at the slow corner"
at = {vdd = [3.3, 3.465]}

[[spec]]
name = "cml_dff_di_1_vce_all"
figure = "cml_dff_di_1.vce_max_v"
cell = "cml_dff_di_1"
max = 1.6
unit = "V"
about = "greatest Vce, every corner"
stretch = true
at = {temp = [-40, 125], vdd = [3.135, 3.465]}

[[spec]]
name = "cml_dff_di_1_rate"
figure = "cml_dff_di_1.rate_gbps"
cell = "cml_dff_di_1"
min = 10
unit = "Gb/s"
about = "highest PRBS7 rate"

[[spec]]
name = "cml_bias_load"
figure = "cml_bias.tail_shift_pct"
cell = "cml_bias"
max = 3
unit = "%"
about = "tail shift under load"
