kind = "models"
kit = "nokit"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "code"
about = "code at 0.3 Vr"
figure = "bench.code"
min = 18
max = 20
unit = "count"

[[spec]]
name = "residual"
about = "residual a cycle"
figure = "bench.residual_ppm"
max = 488.28125
unit = "ppm"
samples = 3

[[spec]]
name = "current"
about = "supply current"
figure = "bench.supply_ua"
max = 150
unit = "uA"
corners = ["tt"]

[[spec]]
name = "inl"
about = "INL on the model"
figure = "model.inl_lsb"
max = 1
unit = "LSB"
