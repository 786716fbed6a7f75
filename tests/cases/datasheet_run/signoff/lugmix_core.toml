kind = "analog"
kit = "sky130"

[library]
cells = ["lugmix_core"]
layout = "build/gds/{cell}.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "core_gain"
figure = "core.gain_db"
min = 7
max = 12
unit = "dB"
about = "Core gain"
