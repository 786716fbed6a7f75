include = "signoff/lugmix.limits.toml"

[[cell]]
name = "lugmix_core"
layout = "build/gds/lugmix_core.gds"

[[spec]]
name = "writeback_offset"
figure = "system.writeback_offset_mv"
max = 6
unit = "mV"
about = "Offset after write-back"
