kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -20
res = "low"
cap = "low"

[[spec]]
name = "conv_gain"
figure = "gain.gain_db"
min = 6
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "dac_range_bottom"
figure = "dac.range_bottom_mv"
max = -50
unit = "mV"
about = "Output correction from mid-code to code 0"

[[spec]]
name = "residual_offset"
figure = "trim.residual_mv"
max = 6
unit = "mV"
samples = 3
corners = ["ss_cold", "ss_hot"]
about = "Residual offset"

[[spec]]
name = "untrimmed_offset"
figure = "trim.untrimmed_mv"
stretch = true
unit = "mV"
samples = 3
corners = ["ss_cold", "ss_hot"]
about = "Offset before trim"

[[spec]]
name = "search_cycles"
figure = "search.done_cycles"
max = 8
unit = "cycles"
about = "Clock cycles from TEST_EN to DONE"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 3.5
unit = "mA"
corners = ["tt"]
about = "Supply current"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 1
unit = "dB"
about = "Model gain error"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]
about = "Controller bench"

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Setup slack"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 16
unit = "dB"
stretch = true
about = "Noise figure"
