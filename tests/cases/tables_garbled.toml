# Configuration with a garbled line
include = "tests/cases/tables.limits.toml"

[[spec]]
name = "wake_time_stretch"
figure = wake.t_us
max = 1.2
