# rows of a test configuration, included by rows_top.toml
[[spec]]
name = "threshold_low"
figure = "threshold.low_vps"
unit = "V/s"
min = 0.7
max = 1.3

[[spec]]
name = "startup_time"
figure = "startup.armed_ms"
unit = "ms"
max = 2.0
