# Burst conversion on five mismatch seeds

The autozero of both OTAs should leave an input-referred offset well under one
LSB, where the unstored offsets of the first cut came to about 6 LSB sigma
(review finding R2). No corner run can show this, so the burst of the `convert`
bench is run at the typical corner on five fixed mismatch seeds. The OTA and the
capacitor array are their extracted layouts, and the other blocks are
schematics (signoff labels such a run "schematic", since some blocks are).

## Running it

`make seeds` runs

    signoff sim signoff/leabit.toml convert --corner typical --samples 5 --out build/seeds

and then lists each run's codes, errors, power and ngspice analysis time. You
must run `make rtl layout extract` first. signoff runs the nominal typical
corner and samples 1 to 5. Each sample loads the kit's mismatch libraries
(`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`, `hbt_typ_mismatch`)
with `.option seed=N`, where N is the sample's number, so the five draws are
the same on every run. `--samples` takes 0 or at least 2. The runs are in
`build/seeds/spec/convert/typical` and `typical_sample_1` to
`typical_sample_5`.

The run below was made on commit 880dcdd. Four things have changed since then.
The gain boosters of the OTA now draw twice the current
(`doc/notes/ota-booster-current.md`). The `convert` bench was a plain
deck with `scripts/codes.tcl` as its post script, and it is now
`scripts/convert.tcl`, which also runs the model on each run's own block
parameters and prints `agree_lsb`, so every run takes a few minutes longer. The
controller then tracked for 10 clocks after wake-up, where it now tracks for 4,
which moves the burst 6 clocks earlier. ngspice then ran with trtol at 7
beside the controller, and it now runs at 1, which took about 1.7 times the CPU
time on the schematic burst (`doc/cpu-time.md`). The codes below were not
rerun under these changes; the section "On the current design" gives the runs
that were.

## Results

The four levels are -399 mV, 0 V, +100.4 mV (a sub-ADC threshold) and
+399 mV. Their ideal codes are vin/LSB + 511.5 with an LSB of 0.8 V/1024, that
is 0.78, 511.50, 640.01 and 1022.22. Each cell gives the code and, in
parentheses, its error in LSB.

| Run | -399 mV | 0 V | +100.4 mV | +399 mV | Worst error (LSB) | Power (mW) | Analysis time (s) |
|---|---|---|---|---|---|---|---|
| nominal | 1 (0.22) | 511 (0.50) | 640 (0.01) | 1022 (0.22) | 0.50 | 1.380 | 1120 |
| seed 1 | 2 (1.22) | 512 (0.50) | 641 (0.99) | 1023 (0.78) | 1.22 | 1.384 | 1153 |
| seed 2 | 0 (0.78) | 511 (0.50) | 640 (0.01) | 1021 (1.22) | 1.22 | 1.339 | 865 |
| seed 3 | 0 (0.78) | 511 (0.50) | 640 (0.01) | 1022 (0.22) | 0.78 | 1.456 | 864 |
| seed 4 | 1 (0.22) | 511 (0.50) | 640 (0.01) | 1022 (0.22) | 0.50 | 1.373 | 984 |
| seed 5 | 0 (0.78) | 510 (1.50) | 639 (1.01) | 1021 (1.22) | 1.50 | 1.375 | 967 |

Every run finished its four codes, and no ngspice run stopped. The worst error
over the five seeds is 1.50 LSB (seed 5), against the 3 LSB limit of the
`convert` row. Power is the mean analog supply power over three whole frames.

## Offset left by the autozero

At 0 V the ideal converter sits on the transition between codes 511 and 512, so
the mid-scale code bounds the input-referred offset to one LSB (781 uV).

| Run | Code at 0 V | Offset |
|---|---|---|
| nominal | 511 | -1 to 0 LSB |
| seed 1 | 512 | 0 to +1 LSB |
| seed 2 | 511 | -1 to 0 LSB |
| seed 3 | 511 | -1 to 0 LSB |
| seed 4 | 511 | -1 to 0 LSB |
| seed 5 | 510 | -2 to -1 LSB |

The other levels move with the mid-scale code. Seed 1 reads one code high at
every level and seed 5 one code low, and with a pure offset their four codes
place it at +0.72 to +1.0 LSB (+0.56 to +0.78 mV) and -1.5 to -1.0 LSB
(-1.18 to -0.78 mV). The largest offset of the five seeds is therefore about
1.5 LSB (1.2 mV), against the estimate of 6 LSB sigma for the stage without the
autozero.

## CPU time

The figures in the table are ngspice's own analysis time (`rusage time` in each
`run.log`). The whole command, six bursts run two at a time on two cores,
took 5540 s of user CPU and 14 s of system CPU (92.6 CPU-minutes) and 2993 s of
wall time (`/usr/bin/time` in `make seeds`, written to `build/seeds.time`).
The nominal run and seed 1 shared the two cores with other runs of the same
worktree, and the analysis time also varies with the draw.

## Exit status

At commit 880dcdd `make seeds` exited with status 1, although every burst
finished. The `model_agreement` row also reads the `convert` bench, and the
bench printed no `agree_lsb` then, so signoff reported that row as not measured
and ended the command with a failure. The current `convert` bench prints it.

## On the current design

`make seeds` was run again on commit 5a1d8bd, which has the reworked gain
boosters, the stage's own reference decoupling, the model's own sub-ADC deck
and the noise deck that converges on every sample. All six runs finished and
printed `agree_lsb`. The command took 10351 s of user CPU and 33 s of system
CPU (173.1 CPU-minutes) and 1820 s of wall time, with the six bursts side by
side on 8 cores shared with other runs.

| Run | -399 mV | 0 V | +100.4 mV | +399 mV | Worst error (LSB) | `agree_lsb` | Power (mW) | Analysis time (s) |
|---|---|---|---|---|---|---|---|---|
| nominal | 1 (0.22) | 511 (0.50) | 640 (0.01) | 1022 (0.22) | 0.50 | 1 | 1.547 | 1669 |
| seed 1 | 1 (0.22) | 511 (0.50) | 640 (0.01) | 1022 (0.22) | 0.50 | 1 | 1.560 | 1689 |
| seed 2 | 1 (0.22) | 512 (0.50) | 640 (0.01) | 1022 (0.22) | 0.50 | 1 | 1.510 | 1684 |
| seed 3 | 1 (0.22) | 511 (0.50) | 640 (0.01) | 1022 (0.22) | 0.50 | 1 | 1.632 | 1692 |
| seed 4 | 1 (0.22) | 511 (0.50) | 640 (0.01) | 1022 (0.22) | 0.50 | 1 | 1.519 | 1682 |
| seed 5 | 1 (0.22) | 511 (0.50) | 640 (0.01) | 1022 (0.22) | 0.50 | 1 | 1.538 | 1681 |

Every seed stays within 0.5 LSB, and only seed 2 reads 512 at 0 V, an offset
of 0 to +1 LSB. In that run the model took the whole settled error of the OTA
steps as the stage's gain and read code 0 at -399 mV on every run, one below
the transistors. The model now takes only the change of that error between the
two step sizes (`doc/model.md`). Run alone on each run's own parameter file
(`tclsh model/run.tcl -levels -399 0 100.4 399 -params FILE`), it gives the
transistors' four codes on the nominal run and on seeds 1, 3, 4 and 5, and
511 for the 512 of seed 2, so `agree_lsb` is 0 on five runs and 1 on seed 2.
