# Burst at slow_cold stops on the extracted core

With the extracted OTA and capacitor array in the macro, the `convert` bench at
slow_cold (`signoff sim signoff/leabit.toml convert --corner slow_cold`) stops
with "Timestep too small ... cause unrecorded", where the schematic core
converted all four levels (worst error 0.78 LSB). Every stop falls 3.7 ns after
a rising clock edge, 0.11 of a clock, which is where the early phases of a new
cycle switch after the non-overlap gap; which clock it is depends on the run.
The same bench converts at typical and fast_hot (0.50 LSB each), and the wake
bench, which holds the same macro, runs at all three corners.

Runs, each in its own copy of the tree at commit 4e11b28 with one change:

| Change | Stopped at |
|---|---|
| none | 1.142 us, before the first code |
| 1 pF on vrefp, vrefn and vcm | 1.542 us |
| 1 pF on vrefp, vrefn, vcm, vinp and vinn | 1.176 us |
| `.option rshunt=1e12` | 4.275 us |
| `.tran 0.5n` in place of `1n` | 2.276 us, "trouble with node vrefp" |
| Magic's netlist of one device a finger in place of the merged one | 4.242 us, after codes 1, 511 and 640 |

The 1 pF on the pins also stopped the typical burst at 3.726 us, so the pin
capacitance was kept in the gain bench only. The cause is not found yet: ngspice
names no node for most stops, so the next step is a run that saves every node
of the OTA and the capacitor switches over the last clock before a stop. The row
stands in `signoff/pending` with these attempts.
