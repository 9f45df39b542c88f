# Limits of the results table tests

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "dco_low"
figure = "dco.f_min_ghz"
max = 2.88
unit = "GHz"
about = "DCO lowest frequency (transistors)"

[[spec]]
name = "spur"
figure = "model.spur_dbc"
max = -40
unit = "dBc"
about = "worst fractional spur (model)"

[[spec]]
name = "monitor"
figure = "model.monitor_error_ppm"
min = -1000
max = 1000
unit = "ppm"
about = "monitor reading against the output (model with logic)"
