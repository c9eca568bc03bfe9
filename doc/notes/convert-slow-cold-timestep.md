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
capacitance was kept in the gain bench only.

When the wake count W was cut from 10 to 4 clocks, the wake bench at slow_cold
stopped the same way, at 1.042 us, 3.7 ns after a rising clock edge, during its
first conversion. Run again with `set xtrtol=7` taken out of the sign-off
configuration's `[spice]` init, so that ngspice keeps trtol at 1 beside the
XSPICE controller as it does by default, the same wake deck converted (code
972, 1.1662 us, 418 s of CPU), and so did the burst:

| Change | Result |
|---|---|
| trtol left at 1 (`set xtrtol=7` removed), W = 4 | all four codes, 1, 511, 640 and 1022, worst error 0.50 LSB, 1.008 mW, 1546 s of CPU |

Both runs point to the time-step control. With trtol at 7 the
truncation-error estimate allows steps about seven times longer, and every stop
fell where the early phases switch, which the clock source marks with no
breakpoint. Which node failed to converge was not found: a rerun that saved
every node from 1.035 us did not stop at all. The option had been kept for its
CPU time on runs at typical, where it never stopped. Every macro bench now
runs with trtol at 1, and `doc/cpu-time.md` gives the CPU time it costs.

## Where the step fails

On commit 5eb12ee, with `set xtrtol=7` added to a copy of the configuration, the
wake bench at slow_cold converted (error 0.30 LSB, 1.1662 us, 306 s of CPU against
418 s with trtol at 1), and the burst at slow_cold stopped with "Timestep too
small; time = 1.84218e-06, timestep = 1.25e-21: cause unrecorded", 3.85 ns after
the rising edge of clock 55, before its second code. The stop is repeatable: a
copy of that burst deck that saved every node stopped at the same time point.

At that point phase S has ended, A is requested, and every phase is low. The RC
node of the S idle detector (`xphase.xidle_s.n`) is falling through the
threshold of its sense inverter, whose output `s1` has just risen from 0.23 V to
0.58 V in one step of 184 ps. When `s1` flips, the idle flag rises and grants
phase A, whose drivers and switches then all move within about 1 ns. Every other
idle crossing of the run took the same steps through `s1` (about 260, 190, 140 and
180 ps) and then continued at about 40 ps. This one failed on every retry down
to the minimum step. The ngspice log names no node, which ngspice prints when
Newton stops on a device's own convergence flag rather than on a node voltage.
The earlier stops, 3.7 ns to 3.8 ns after an edge, fall at the same place in the
cycle, where an idle detector releases the next phase.

The same deck on commit 0f35575, whose stage holds its own reference
decoupling, stopped the same way at 2.14218 us, 3.85 ns after the edge of clock
64, on the same crossing of the S idle detector (`s1` from 0.24 V to 0.59 V in
one step of 184 ps). That flag is the only one that releases two phases at once,
A and the OTA2 reset pr2.

The failing step is therefore set by the truncation-error control over the
idle detector's switching, not by the reference pins, since 1 pF and 10 pF on
them only moved the stop. No change to the circuit or the bench that removes it has
been found yet, so the macro benches keep trtol at 1.
