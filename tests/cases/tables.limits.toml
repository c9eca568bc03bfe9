# Limits of the table tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
params = {dvdd = 1.2}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
params = {dvdd = 1.14}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.26
temp = 85
params = {dvdd = 1.26}

[[spec]]
name = "gain"
figure = "gain.err_pct"
max = 0.25
unit = "%"
about = "Averaged interstage gain: |G/2 - 1|"

[[spec]]
name = "gain_mismatch"
figure = "gain.err_pct"
max = 0.25
unit = "%"
samples = 20
about = "Averaged interstage gain in 20 fixed-seed mismatch samples"

[[spec]]
name = "ota_gain"
figure = "ota.a0_db"
min = 66
unit = "dB"
about = "DC open-loop differential gain of each OTA"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 52
unit = "dB"
about = "Model SNDR"
