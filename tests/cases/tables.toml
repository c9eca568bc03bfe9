# Configuration of the table tests
include = "tests/cases/tables.limits.toml"

[library]
cells = ["ota", "caparray"]

[spice]
options = "reltol=1e-4 method=gear"
init = [
    "set num_threads=1",  # one thread
    "set xtrtol=7",
]

[[bench]]
name = "gain"
deck = "tb/gain.sp"

[[spec]]
name = "wake_time_stretch"
figure = "wake.t_us"
max = 1.2
unit = "us"
stretch = true
about = "Stretch: first code within 1.2 us"

[[spec]]
name = "gain_low_supply"
figure = "gain.err_pct"
max = 0.25
unit = "%"
corners = ["fast_hot"]
at = {vdd = 1.14, dvdd = 1.14}
reason = "a crossing"
about = "Averaged interstage gain, ff at 1.14 V and 85 C"
