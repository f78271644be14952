kind = "models"
kit = "sky130"

[[spec]]
name = "settling"
figure = "trim.settle_margin_ns"
min = 0
unit = "ns"

[[spec]]
name = "inl_stretch"
figure = "inl.inl_mv"
max = 0.2
unit = "mV"
stretch = true
