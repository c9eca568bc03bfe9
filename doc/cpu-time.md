# CPU time of the benches

Every bench runs ngspice on one thread. The OTA and the capacitor array are
simulated from their extracted layouts, the OTA with the fingers of each device
merged (`scripts/merge_fingers.tcl`); the other blocks are schematics.

## Whole CI

The `.ci/run` of commit 3e286cf on a clean clone, with an empty HOME, on this
machine's 8 cores, took 21 min 27 s of wall time and 108 min 9 s of user CPU
plus 27 s of system CPU (`/usr/bin/time` around `make test`, written to
`build/ci-time.txt`): 24 tests passed, none failed, `leabit.toml` ended in
SIGNOFF OPEN and `ota.toml` and `caparray.toml` in SIGNOFF PASS. In that run the
burst at slow_cold stopped after 1.14 us of its 4.58 us (see `signoff/pending`,
row `leabit:spec:convert`); a whole burst takes about 990 s of CPU against
about 250 s for the stopped part (scaled by simulated time, not measured), so a
run in which it finishes takes about 121 min of CPU, under the 150 CPU-minute
budget. On a machine with 2 cores that is about 61 min of wall time, under the
120 min at which a CI run does not land. The earlier run of commit 4e11b28 took
19 min 10 s of wall time and 102 min 15 s of user CPU.

## Each bench

The burst, wake and sleep benches print ngspice's own analysis time (`rusage
time`); the figures for them come from the CI run of commit 4e11b28, where
other runs shared the machine. The short benches were timed with `/usr/bin/time` around `signoff sim
signoff/leabit.toml BENCH --corner C --samples 0` in a copy of the same tree; a
corner whose row also holds an `at` case runs the bench twice, and the figure
below is for one run.

| Bench | typical (s) | slow_cold (s) | fast_hot (s) | Simulated time |
|---|---|---|---|---|
| convert | 991 | 265, stopped | 972 | 4.58 us |
| wake | 314 | 325 | 296 | 1.61 us |
| sleep | 91 | 84 | 59 | 1.5 us |
| gain | about 62 | about 65 | about 61 | 0.74 us |
| gain, 20 mismatch samples | 1768 for the 22 runs | | | |
| subadc | 81 | 114 | 110 | 1.97 us |
| phasegen | 35 | | | |
| bias | 17 | | | |
| ota | 10 | | | |
| ron | 2 | | | DC sweep |

The schematic times of the first cut, for comparison, were 2042 s for the burst
and 665 s for the wake-up at typical, with trtol at 1 and the gain bench stepped
at 50 ps. The extracted OTA with one device a finger, as Magic writes it, took
502 s for the wake-up at typical against 280 s with the fingers merged, with the
same code and figures.

## Simulator options and their evidence

Each option was compared on the same deck and corner, schematic cells of commit
7289b43, typical unless stated. The specification's margins are 3 LSB for the
codes, 3.5 mW for power and 0.25 % for the gain, so a tenth of each is 0.3 LSB,
0.35 mW and 0.025 %.

| Change | Bench | Before | After | CPU before / after (s) |
|---|---|---|---|---|
| `set xtrtol=7` (trtol stays 7 beside the XSPICE controller) | convert | codes 0 511 641 1023, error 0.988 LSB, 1.4132 mW | same codes, 0.988 LSB, 1.4131 mW | 1959 / 1132 |
| `set xtrtol=7` | wake | code 974, 1.3662 us, 1.1497 mA at sampling | same code and time, 1.1491 mA | 556 / 349 |
| `set xtrtol=7` | sleep at fast_hot | 1.1487 uA, 1.2915 uA clock stopped | 1.1489 uA, 1.2915 uA | 87 / 57 |
| gain step 50 ps to 0.5 ns | gain | 0.094097 % | 0.093764 % | 153 / 103 |
| gain step 50 ps to 1 ns | gain | 0.094097 % | 0.094819 % | 153 / 85 |
| `reltol=1e-3` | convert | | stopped with "timestep too small" at 2.759 us | 545 until it stopped |
| `reltol=1e-3` with a 0.5 ns step | gain | | stopped with "timestep too small" at 241 ns | |

Every kept change moved each figure by less than a tenth of its margin: at most
0.0001 mW, 0.0007 % of gain and no code. `reltol=1e-3` was not kept, since it
stopped both benches.
