# Small limits file for the datasheet tests
[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = {rscale = 1.0, cscale = 1.0, wscale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.1, wscale = 1.0}

[[spec]]
name = "range_low"
figure = "ring.f_low_ghz"
max = 3.0
unit = "GHz"
about = "Lowest frequency of the slowest band"

[[spec]]
name = "band_overlap"
figure = "ring.overlap_pct"
min = 15
unit = "%"
about = "Least overlap of adjacent bands"

[[spec]]
name = "phase_margin"
figure = "model.pm_deg"
min = 50
unit = "deg"
about = "Phase margin"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 8
max = 12
unit = "MHz"
about = "Closed-loop bandwidth"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 4
unit = "ps"
about = "Integrated jitter"
corners = ["ss"]

[[spec]]
name = "duty"
figure = "dcc.duty_error_pct"
max = 1.5
unit = "%"
about = "Worst output duty error"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Worst setup slack"
corners = ["tt"]
