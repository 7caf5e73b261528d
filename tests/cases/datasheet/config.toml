include = "datasheet/limits.toml"

[[spec]]
name = "gap"
about = "smallest gap"
figure = "bench.gap_ns"
min = 5
unit = "ns"
