# CPU time of the benches

Every bench runs ngspice on one thread. Every leaf is simulated from its
extracted layout, each but the array with the fingers of each device merged
(`scripts/merge_fingers.tcl`). The runs described below from the section on
the drawn leaves down were made while only the OTA and the array were drawn,
unless they say otherwise.

## Whole CI

The `.ci/run` of commit 17d3043 on a clean clone, with an empty HOME, the first
with every leaf drawn and extracted in every macro bench, took 70 min 45 s of
wall time and 303 min 55 s of user CPU plus 1 min 37 s of system CPU,
305.5 CPU-minutes in all, on this machine's 8 cores. Four runs of the
`subadc` bench shared the machine in its last ten minutes. 147 tests passed
and none failed: `bias.toml`, `caparray.toml`, `ota.toml`, `phasegen.toml`
and `subadc.toml` ended in SIGNOFF PASS, and `capswitch.toml` and
`leabit.toml` in SIGNOFF OPEN, every open item standing in
`signoff/pending`. The macro configuration's rows took 2906 s of wall time
and its faults 345 s, and `capswitch.toml`'s gain bench and two planted
faults 398 s. That is about twice the budget of 150 CPU-minutes, and on a
machine with 2 cores the run would take over two hours, past the 120 minutes
at which a CI run does not land. The row `ci-cpu-time` of `signoff/pending`
keeps it. The paragraphs below describe the runs before the four leaves were
drawn.

The `.ci/run` of commit 28dd056 on a clean clone, with an empty HOME, took
38 min 29 s of wall time and 164 min 17 s of user CPU plus 51 s of system CPU,
165.1 CPU-minutes in all, with another sign-off run of the faults sharing the
machine for its first 26 minutes. 143 tests passed and none failed:
`caparray.toml` and `ota.toml` ended in SIGNOFF PASS and `leabit.toml` in
SIGNOFF OPEN, every open item standing in `signoff/pending`. That is 15
CPU-minutes over the budget of 150, and the row `ci-cpu-time` keeps it.

The `.ci/run` of commit eeb56fe on a clean clone, with an empty HOME, on this
machine's 8 cores, took 38 min 30 s of wall time and 170 min 6 s of user CPU
plus 53 s of system CPU, 171.0 CPU-minutes in all (`/usr/bin/time` around
`make test`). For its first 25 minutes the machine also ran two other bursts
and the plot runs. 142 tests passed and one failed: `caparray.toml` and
`ota.toml` ended in SIGNOFF PASS, and `leabit.toml` in SIGNOFF FAIL because
the planted fault `bias_startup_pullup_polarity` escaped
(`doc/notes/bias-startup-fault-escape.md`). That is 21 CPU-minutes over the
budget of 150, and the row `ci-cpu-time` of `signoff/pending` keeps it. The
three bursts took 1615 s, 1708 s and 1666 s of ngspice analysis time at
typical, slow_cold and fast_hot, which with the model's block runs of each is
about 30 % of the whole. The paragraphs below describe the earlier runs.


The `.ci/run` of commit 8410897 on a clean clone, with an empty HOME, on this
machine's 8 cores with no other run sharing them, took 33 min 56 s of wall time
and 155 min 23 s of user CPU plus 47 s of system CPU, 156.2 CPU-minutes in all
(`/usr/bin/time` around `make test`, written to `build/ci-time.txt`): 119 tests
passed, none failed, and `leabit.toml`, `ota.toml` and `caparray.toml` each
ended in SIGNOFF PASS. That is over the budget of 150 CPU-minutes by about
6 minutes, and the row `ci-cpu-time` of `signoff/pending` keeps it. On a
machine with 2 cores it would take about 78 min of wall time, under the 120 min
at which a CI run does not land.

The three bursts took 1455 s, 1475 s and 1440 s of ngspice analysis time at
typical, slow_cold and fast_hot, the three wake-ups 418 s, 418 s and 398 s, and
the three sleep runs 76 s, 78 s and 93 s, which is 97.5 min for the macro
benches. The rest, about 58 min, is the gain bench at three corners, its
low-supply case, its 20 mismatch samples and the skew, the short benches, the
model's block runs (about 2 min in each `convert` run and in the `model`
bench), the flow (114 s), the planted faults, the layout, the drawn cells' own
configurations and the project tests. Leaving trtol at 1
(`doc/notes/convert-slow-cold-timestep.md`) costs about a third more on every
macro bench than the earlier 7, which is what took the run over the budget.

The last run, on a clean clone of commit bfb9c4c with the same circuits, gave
120 passed and none failed, SIGNOFF PASS for all three configurations, and took
36 min 32 s of wall time and 163 min 24 s of user CPU plus 49 s of system CPU
(164.2 CPU-minutes), also over the budget. The run of commit 92c7cab, with the
same circuits and the same figures, took
166 min of user CPU while three other bursts shared the machine, which shows how
much the CPU time of these runs grows with the load. The earlier run of commit
36a13aa, with trtol at 7 and the slow_cold burst stopping early, took 87 min
41 s of user CPU.

## Benches on the drawn leaves

Every leaf is now drawn, and the macro configuration simulates the switch
network, the sub-ADC, the phase generator and the bias from their merged
extractions as well as the OTA's. Each figure is the user plus system time of
`signoff sim CONFIG BENCH --corner C --samples 0` on a machine shared with
other runs, whose load alone moved identical runs by up to a third. "Magic's
netlist" and "merged netlist" are extracted layouts, and "schematic" names the
leaves that were not.

| Bench | Configuration | Corner | Netlists | CPU (s) | Run |
|---|---|---|---|---|---|
| wake | leabit | typical | OTA and array extracted, other leaves schematic | 405.8 | commit 8b0fc54 |
| wake | leabit | typical | every leaf but the sub-ADC extracted | 476.4 | commit dda0afe |
| gain | leabit, with its low-supply case | typical | switch network schematic | 146.5 | commits 17e6538 to a32d9e3 |
| gain | leabit, with its low-supply case | typical | switch network extracted | 227.7 | the same commits |
| gain | capswitch | typical, fast_hot | switch network extracted, trtol 7 | 138.6, 168.0 | the same commits |
| gain | capswitch | slow_cold | switch network extracted, trtol 1 | 219.6 | the same commits |
| gain, planted 6 fF line | capswitch | typical, fast_hot | trtol 1 | 257.2, 254.1 | the same commits |
| gain, planted 2.5 fF line | capswitch | fast_hot | trtol 1 | 173.1 | commit e5810d1 |
| subadc | leabit | typical | sub-ADC schematic | 121.2 | commits d874794 to 5328c17 |
| subadc | subadc | typical, slow_cold, fast_hot | Magic's netlist | 186.9, 165.8, 176.3 | the same commits |
| subadc | leabit | typical | merged netlist | 134.6 | the same commits |
| subadc, decisions rerun about the thresholds found | subadc | typical | Magic's netlist | 198.6 | commit 91f1888 |
| phasegen | phasegen | typical, slow_cold, fast_hot | Magic's netlist | 92.7, 63.1, 82.1 | commits 77cc13e to 4b9ca70 |
| phasegen | leabit | fast_hot | merged netlist | 75.1 | the same commits |
| bias | bias | typical, slow_cold, fast_hot | Magic's netlist | 49.9, 54.1, 46.3 | the same commits |
| bias | leabit | slow_cold | merged netlist | 41.9 | the same commits |

The extracted switch network adds about half to the gain bench, and the
extracted leaves together about a sixth to the wake-up. The whole
`signoff run signoff/capswitch.toml` took 1217 s of CPU, most of it the gain
bench at three corners and each planted fault at three corners.

## Each bench

The table below was made with trtol at 7 and the OTA before its gain boosters
drew twice the current; the macro benches' times of the current design are
given above.

In the "extracted" columns the OTA and the array are extracted; the burst, wake
and sleep figures are ngspice's own analysis time (`rusage time`) in the CI run
of commit 36a13aa. The short benches were timed in a copy of commit 4e11b28
with `/usr/bin/time` around `signoff sim signoff/leabit.toml BENCH --corner C
--samples 0`; a corner whose row also holds an `at` case runs the bench twice,
and the figure below is for one run. The "schematic" column is the user time of
the same command at typical in a copy of commit 36a13aa with the `layout` and
`extracted` keys of the OTA and the array removed, with a CI run sharing the
machine; there the gain command ran its two cases (the row and its low-supply
`at` case) side by side in 119 s, about 60 s each, and the command's own time
of about 1 s is included in each figure. The subadc, phasegen and ron benches
hold no drawn block.

| Bench | extracted, typical (s) | extracted, slow_cold (s) | extracted, fast_hot (s) | schematic, typical (s) | Simulated time |
|---|---|---|---|---|---|
| convert | 963 | 220, stopped | 954 | 777 | 4.58 us |
| wake | 304 | 311 | 296 | 235 | 1.61 us |
| sleep | 44 | 46 | 47 | 43 | 1.5 us |
| gain | about 62 | about 65 | about 61 | about 60 | 0.74 us |
| gain, 20 mismatch samples | 1768 for the 22 runs | | | | |
| subadc | | | | 81 at typical, 114 at slow_cold, 110 at fast_hot | 1.97 us |
| phasegen | | | | 35 | |
| bias | 17 | | | 14 | |
| ota | 10 | | | 11 | |
| ron | | | | 2 | DC sweep |

The schematic burst at typical gave the same codes as the extracted one (worst
error 0.50 LSB) and 1.379 mW. The schematic times of the first cut, for
comparison, were 2042 s for the burst and 665 s for the wake-up at typical,
with trtol at 1 and the gain bench stepped at 50 ps. The extracted OTA with one
device a finger, as Magic writes it, took 502 s for the wake-up at typical
against 280 s with the fingers merged, with the same code and figures.

## Model parameter runs

Every `convert` run and the `model` bench rerun the model's block decks at their
corner. The sub-ADC thresholds now come from `model/subadc.sp`, two ramps of
860 ns in all, which took 37 s of CPU at typical and 30 s at slow_cold, against
101 s at typical for the `subadc` bench that served before (both on the
schematic sub-ADC, on a machine shared with other runs). The noise deck's operating point now
converges by gmin stepping, and its run takes about 2 s where the transient
fallback took 8 s on the nominal corner and 78 s before failing on a mismatch
sample. `signoff sim signoff/leabit.toml model --corner typical --samples 5 -j 1`
took 797 s of CPU for its six runs, about 133 s for each set of block runs with
the model's sine, on a shared machine.

With the stage's reference decoupling and the shared macro include
(`tb/macro.inc`), on commit e515e41 and its working tree, extracted OTA and
array, trtol at 1, with the machine shared by up to six other ngspice runs, the
commands took:

| Bench | Corner | CPU (s) | ngspice analysis (s) |
|---|---|---|---|
| convert | typical | 1957 | 1857 for the burst |
| convert | slow_cold | 2076 | 1911 for the burst |
| wake | typical | 415 | |
| wake | fast_hot | 393 | |
| wake | slow_cold | 574 | 567 |
| sleep | typical, slow_cold, fast_hot | 98, 97, 100 | 94 at typical |
| gain, with its low-supply case | typical, slow_cold | 174, 177 | |

These times are higher than the quiet CI run's above, and a loaded machine
alone raises them, as the run of commit 92c7cab showed. A copy of the same
wake deck at slow_cold without the decoupling capacitors and with the former
clock source, run on the same machine right after it, took 583 s and 20862 time
points against 574 s and 20844, and gave the same code (972 at 1371.782 ns), so
the decoupling and the include cost no CPU time.

## OTA benches after the booster rework

The `ota` bench now breaks the eight booster loops and loads OTA2 with the
stage's own network in phase S, and two benches were added. Each figure is the
user plus system time of `signoff sim signoff/leabit.toml BENCH --corner C
--samples 0` on the extracted OTA and array, on a machine shared with other
runs.

| Bench | Corner | CPU (s) | Run |
|---|---|---|---|
| ota, with its 1.14 V case | typical | 48.0 | commit f45932d |
| ota, with its 1.14 V case | slow_cold | 77.3 | commit f45932d |
| ota, with its 1.14 V case | fast_hot | 45.3 | commit f45932d |
| ota_step | typical, slow_cold, fast_hot | 16.6, 18.4, 17.8 | merge 4f65db9 |
| gain_cases | typical | 164.5 | merge 4f65db9 |
| gain_cases | typical | 182.2 | commit fb0d128, stage decoupling in place |
| model | slow_cold | 195.4 | commit fb0d128, with the ota_step run and the new sub-ADC deck |

The `ota` bench took about 7 s before, so the new bench adds about 40 s to each
of its runs, which CI makes about a dozen times (three corners and the low-supply
case, the OTA's own configuration and the model's parameter runs). The old OTA
ran at the same `ota_step` corners in 24.9 s, 20.2 s and 26.8 s (commit
5eb12ee with the bench added).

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
0.0007 % of gain and no code. `reltol=1e-3` was not kept, since it stopped both
benches. `set xtrtol=7` was kept at first and taken out again, because with it
the burst and the wake-up at slow_cold stopped with "timestep too small" once
the core was extracted and the wake count cut to 4 clocks
(`doc/notes/convert-slow-cold-timestep.md`). With trtol at 1 the same runs
finished:

| Run, trtol at 1 | Result | CPU (s) |
|---|---|---|
| wake at slow_cold, W = 4 | code 972, 1.1662 us | 418 |
| wake at typical, W = 4 | code 972, 1.1662 us | 406 |
| wake at fast_hot, W = 4 | code 972, 1.1662 us | 378 |
| burst at slow_cold, W = 4 | codes 1, 511, 640, 1022, 0.50 LSB, 1.008 mW | 1546 |
| burst at fast_hot, W = 4, as the `convert` command | codes 1, 511, 640, 1022, 0.50 LSB | 1400 for the burst, 126 for the model's block runs |

Each was `signoff sim signoff/leabit.toml BENCH --corner C` on commit 43671d0 or
its successors before the boosters changed, extracted OTA and array. Raising
the maximum step from 1 ns to 2 ns or 3 ns saved nothing on the slow_cold
wake-up (397 s and 410 s against 418 s, the same code), because the step is
held by the truncation error, not by its limit.

On commit 5eb12ee, with `set xtrtol=7` added in a copy of the configuration
under `build/`, the wake bench at slow_cold converted with the figures of trtol
at 1 (error 0.30 LSB, 1.1662 us) in 306 s of CPU, but the burst at slow_cold
stopped at 1.842 us after 443 s of analysis. The stop and its place in the
cycle are in `doc/notes/convert-slow-cold-timestep.md`. trtol therefore stays
at 1, and no simulator option was changed.
