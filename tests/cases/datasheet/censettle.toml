include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "ota"
layout = "build/gds/ota.gds"

[[cell]]
name = "sampler"

[[spec]]
name = "dc_gain"
figure = "op.dc_gain"
min = 2000
unit = "V/V"
about = "DC gain"
