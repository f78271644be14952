kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 125

[[spec]]
name = "hold"
figure = "step.hold_error_mv"
max = 10
unit = "mV"
about = "Held error"

[[spec]]
name = "settling"
figure = "trim.settle_margin_ns"
min = 0
unit = "ns"
about = "Settling margin"

[[spec]]
name = "noise"
figure = "noise.noise_uv"
max = 150
unit = "uV"
about = "Output noise"
at = {temp = 125}

[[spec]]
name = "sfdr"
figure = "model.sfdr_db"
min = 62
unit = "dB"
about = "Model SFDR"
corners = ["ss_hot"]
reason = "slow corner only"

[[spec]]
name = "sfdr_stretch"
figure = "model.sfdr_db"
min = 70
unit = "dB"
about = "Model SFDR, stretch"
corners = ["ss_hot"]
stretch = true
