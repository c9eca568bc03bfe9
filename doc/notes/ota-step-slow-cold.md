# OTA steps at slow_cold

The `ota_step` bench steps each OTA from reset into its own network, OTA1 in
phase A and OTA2 in phase S, by +0.4 V, -0.4 V, +0.04 V and -0.04 V of
differential residue, and reads each output 0.5 ns before its network opens.
Each figure below comes from `signoff sim signoff/leabit.toml ota_step
--corner C --samples 0` with the extracted OTA and array, unless it says
schematic.

## What failed

Every OTA that the bench has seen cuts a cascode off in the large steps, and
at slow_cold the settled error misses its share of the budget (0.053 % for
OTA1, 0.027 % for OTA2).

| OTA | Lowest cascode current (uA) | OTA1 error, slow_cold (%) | OTA2 error, slow_cold (%) |
|---|---|---|---|
| before the booster rework (commit 5eb12ee) | -2.8 to +1.5 | 0.221 | 0.053 |
| 100 uA tail on a wider pair (commit d585aab, schematic) | 34 to 59 | 0.389 | 0.134 |
| reworked boosters, drawn tail and fold sources (merge 4f65db9) | -1.4 to +2.6 | 0.185 | 0.412 |

The OTA of commit 5eb12ee reached its small steps 0.22 % short after a 0.4 V
step, because a cascode that had cut off was still recovering when the next
reset ended. The 100 uA tail kept every cascode on, but OTA1 then settled with
a time constant near 5 ns and read 0.3924 V, 0.3976 V and 0.3987 V at 10 ns,
5 ns and 2 ns before the edge of its 0.4 V step. With the reworked boosters
OTA2 overshoots in the large steps: a copy of the bench that read o2 20, 10,
5, 2 and 1 ns before the edge gave 0.3637 V, 0.4134 V, 0.4019 V, 0.4006 V
and 0.4004 V for the +0.4 V step, and the -0.4 V step ended at -0.4031 V.
The two signs differ because the cascode that cuts off differs.

## Status

Not mended. The cause is the cut-off of review R17, whose three attempts are
in `ota-fold-ratio`. At typical and fast_hot both OTAs meet their shares
(OTA1 0.034 % and 0.024 %, OTA2 0.016 % and 0.006 %), and the `gain` bench
meets its row at slow_cold (0.118 %), so the rows `ota_step_error_ota1` and
`ota_step_error_ota2` stand in `signoff/pending` with these figures. The
model takes the change of the summed signed errors from the small step to the
large one as its large-signal term, +0.60 % at slow_cold, which puts its SNDR
there at 53.8 dB against 60.3 dB before (`tclsh model/run.tcl -sine` on the
parameter file of the `model` bench run of commit fb0d128).
