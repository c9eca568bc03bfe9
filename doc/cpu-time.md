# CPU time of the benches

Every bench runs ngspice on one thread. The burst and wake benches print
ngspice's own analysis time (`rusage time`), and the figures below for them come
from the `signoff run` of `make test` on a clean clone, where all runs share the
8 cores of the machine. The short benches were timed one at a time at typical
with `/usr/bin/time` around `signoff sim ... -j 1` while that run was going on,
so their figures include signoff's own start-up and the load of the machine.
All of them are schematic runs.

| Bench | typical (s) | slow_cold (s) | fast_hot (s) | Simulated time |
|---|---|---|---|---|
| convert | 2042 | 2055 | 1985 | 4.58 us |
| wake | 665 | 636 | 596 | 1.61 us |
| sleep | 99 | 120 | 99 | 1.5 us |
| gain | 147 | | | 0.44 us |
| subadc | 50 | | | |
| phasegen | 43 | | | |
| bias | 19 | | | |
| ota | 7 | | | |
| ron | 2 | | | DC sweep |

The burst takes longer than the 10 to 15 min of one core that the plan
estimated, because the whole macro holds about 600 PSP transistors and the run
takes about 75,000 time points. An earlier typical run on an idle machine took
1468 s of analysis time for the burst and 431 s for the wake-up. The burst runs
once at each corner, and the model-moving fault is meant for the model's own
bench, so no second burst is needed.

The whole `make test` took 34 min 19 s on 8 cores (206 min of CPU). That is over the 30 min aim,
and the excess stands in `signoff/pending` as `ci-time`. The gain bench adds 20
mismatch samples at typical beside the three bursts.
