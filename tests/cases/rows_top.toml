# test configuration with an included file
include = "tests/cases/rows_base.toml"

[[spec]]
name = "spread"
figure = "threshold.low_vps"
min = 0.7
max = 1.4
stretch = true

[[spec]]
name = "range_ratio"
figure = "threshold.ratio"
min = 8.0
max = 12.0
samples = 10

[[spec]]
name = "ramps_slow"
figure = "ramps.slow_wakes"
max = 0

[[spec]]
name = "ramps_fast"
figure = "ramps.fast_wakes"
min = 3

[[spec]]
name = "ramps_slow_samples"
figure = "ramps.slow_wakes"
max = 0
samples = 30

[[spec]]
name = "ramps_fast_samples"
figure = "ramps.fast_wakes"
min = 3
samples = 30
