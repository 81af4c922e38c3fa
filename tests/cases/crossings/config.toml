kind = "models"
kit = "sky130"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "hot"
process = "ff"
vdd = 1.71
temp = 125

[[spec]]
name = "pfd_window_min"
figure = "pfd.pfd_window_ns"
min = 4
unit = "ns"

[[spec]]
name = "filter_preset"
figure = "filter.filter_preset_ns"
max = 100
unit = "ns"

[[spec]]
name = "nonmono_mismatch"
figure = "cp_ramp.cp_ramp_nonmono"
max = 0
unit = "count"
samples = 2
