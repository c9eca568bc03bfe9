# Crossings

The three corners of the specification move process, supply and temperature
together: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, wcs passives)
and fast_hot (ff, 1.26 V, 85 C, bcs passives). The specification's ranges also
allow corners where these move apart. Each block's shortest bench was run once at
those crossings, outside CI, and this page records the result. The OTA and the
capacitor array are simulated from their extracted layouts (`make layout
extract`, the `layout` keys of `signoff/leabit.toml`); every other block is a
schematic with junction areas and estimated wire loads. The sub-ADC section at
the end gives figures from the schematic only, since the sub-ADC bench has no
drawn block in it.

## Corners

The crossing corners are defined in `tb/crossings.toml`, which includes
`signoff/leabit.toml` and so shares every bench and row of the project. The file
sits outside `signoff/` because CI runs every configuration in that folder. Each
crossing differs from a corner of the specification in one axis.

| Corner | Process | vdd and dvdd (V) | Temperature (C) | res, cap, hbt | Why this supply and temperature |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs | The slow and cold crossing is the specification's own slow_cold corner. |
| fast_hot_low | ff | 1.14 | 85 | bcs | Fast and hot at the lowest supply, where the OTA cascodes have the least headroom over the output swing. |
| slow_bcs | ss | 1.14 | -40 | bcs | Slow transistors with low-value passives. Low supply and cold give the slow transistors the least headroom and drive, and bcs resistors drop the least voltage in the bias and the OTA. |
| fast_wcs | ff | 1.14 | 85 | wcs | Fast transistors with high-value passives. Low supply and hot give the least cascode headroom and the lowest intrinsic gain. |

The sleep row is specified at 1.26 V. Leakage depends on the transistors far more
than on the passives, so fast_hot (ff, 1.26 V, 85 C) remains the worst case for
the sleep current, and CI runs it there.

To repeat a run, use the same command as for a corner of the specification:

```
signoff sim tb/crossings.toml subadc --corner fast_hot_low --samples 0
```

## Results

Each run below is `signoff sim tb/crossings.toml BENCH --corner C --samples 0`
in its own copy of the tree at the commit that added this page, after `make rtl
layout extract`. CPU is the user time of that command. The slow_cold figures are
those of the CI run of the same tree (`signoff run signoff/leabit.toml`).

| Bench | Figure | Limit | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| `ota` | `a0_db`, worst of six (dB) | at least 66 | 77.8 | 71.2 | 76.0 | 74.0 |
| `ota` | `pm_deg`, worst (deg) | at least 60 | 78.2 | 73.0 | 76.7 | 72.5 |
| `ota` | `pm_cm_deg`, worst (deg) | at least 45 | 92.8 | 85.7 | 92.3 | 86.1 |
| `ota` | `fold_vsd_mv` / `sink_vds_mv` (mV) | | 137 / 130 | 203 / 182 | 143 / 137 | 195 / 172 |
| `bias` | `t_settle_ns`, worst (ns) | at most 250 | 90.0 | 62.3 | 81.1 | 62.7 |
| `phasegen` | `gap_ns` (ns) | at least 1.5 | 2.61 | 1.69 | 2.03 | 2.22 |
| `phasegen` | `gap_max_ns` (ns) | at most 3 | 2.82 | 1.83 | 2.21 | 2.38 |
| `ron` | `tau_1pf_ns` (ns) | at most 2 | 1.17 | 0.13 | 1.17 | 0.13 |
| `subadc` | `th_error_mv`, worst (mV) | at most 25 | 3.0 | 1.0 | 3.0 | 1.0 |
| `subadc` | `t_decide_ns` (ns) | at most 3 | 0.94 | 0.56 | 0.90 | 0.58 |
| `gain` | `err_pct` (%) | at most 0.25 | 0.126 | 0.009 | 0.023 | **0.752, missed** |

CPU per run: `ota` 10 s, `bias` 17 s, `phasegen` 35 s, `ron` 2 s, `subadc` 90 s to
110 s, `gain` about 60 s. The `ron` bench holds the switch's gates at DC levels of
the corner's supply and has no kit resistor or capacitor in it, so it depends on
the transistors and the supply alone and gives the same figure at the two ff
crossings and at slow_bcs and slow_cold.

The burst at fast_hot_low (`signoff sim tb/crossings.toml convert --corner
fast_hot_low --samples 0`, 983 s of CPU) gave codes 1, 511, 640 and 1022 for
ideal codes of 0.78, 511.50, 640.01 and 1022.22, a worst error of 0.50 LSB, and
1.536 mW of active power.

No block stopped working at a crossing. One row was missed: the averaged gain
error at fast_wcs (ff transistors with wcs resistors and capacitors, 1.14 V,
85 C) is 0.752 % against 0.25 %, with phase A alone 0.576 % off and an offset
of 0.55 mV, where every other corner and crossing gives 0.126 % or less. Its
cause has not been analysed yet and it is not mended; it stands in
`signoff/pending` as `crossing-gain-fast-wcs`. The `ota` bench at the same
crossing gives 74.0 dB and 72.5 deg, so the OTA's small-signal figures alone do
not explain it.

A copy of the gain bench that also reads Va 10.5 ns and 5.5 ns before the
sampling edge (`signoff sim tb/crossings.toml gain`, commit 63ee556 with the
extra measures, extracted OTA and array) shows that OTA1 is still ringing at
fast_wcs when C3 samples it:

| Crossing | Va 10.5 ns before (V) | 5.5 ns before (V) | 0.5 ns before (V) | Ideal (V) |
|---|---|---|---|---|
| fast_wcs | 0.36072 | 0.35703 | 0.35888 | 0.36 |
| fast_hot_low | 0.35790 | 0.35899 | 0.35993 | 0.36 |

At fast_hot_low the output approaches its final value from one side, and at
fast_wcs it swings by about 2 mV either way. The wcs resistors lower the bias
current, and with it the current of the gain-boost amplifiers. A second run of
the same copy with 50 fF added from each booster output (`gnp gnn` to vss,
`gpp gpn` to vdd) inside the extracted OTA made the error worse, 1.245 % with
phase A at 0.915 % (Va 0.36379, 0.35746 and 0.35794 V), so slower boosters
ring more. The boosters are therefore too slow at fast_wcs. Their tails are now twice
as wide, which gives 0.0118 % at fast_wcs and 0.0192 % at slow_cold on the
drawn OTA (`doc/notes/ota-booster-current.md`). The figures in the tables above
are those of the OTA before this change.

## After the booster rework

The OTA's gain boosters were reworked after the runs above (short cascoded
mirrors, wider PMOS booster pairs, 68 uA NMOS booster tails with 125 fF on
each output), so `ota`, `ota_step` and `gain` were run again at the four
crossings on the reworked OTA, extracted with the array. The `ota` figures
come from `signoff sim tb/crossings.toml ota --corner C --samples 0` on commit
f45932d, the `ota_step` and `gain` figures from `signoff sim tb/crossings.toml
ota_step gain --corner C --samples 0` on commit ed3a906, which also holds the
stage's reference decoupling. The fast_hot_low `ota` figures are those of the
1.14 V case of the fast_hot corner, which is the same corner.

| Bench | Figure | Limit | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| `ota` | `a0_db`, worst (dB) | at least 66 | 82.7 | 74.0 | 81.0 | 76.7 |
| `ota` | `pm_deg`, worst (deg) | at least 60 | 80.6 | 78.3 | 79.0 | 78.9 |
| `ota` | `booster_pm_deg`, worst (deg) | at least 60 | 61.3 | 62.3 | 60.8 | 62.5 |
| `ota` | `fold_ratio` | at least 1.2 | **0.861, missed** | **0.722, missed** | **0.875, missed** | **0.692, missed** |
| `ota_step` | `i_cascode_min_ua`, worst (uA) | at least 1 | **-1.42, missed** | 1.12 | **-1.64, missed** | **-9.50, missed** |
| `ota_step` | `err1_pct` (%) | at most 0.053 | **0.185, missed** | 0.013 | 0.037 | 0.012 |
| `ota_step` | `err2_pct` (%) | at most 0.027 | **0.412, missed** | 0.010 | 0.025 | 0.009 |
| `gain` | `err_pct` (%) | at most 0.25 | 0.118 | 0.056 | 0.027 | 0.050 |

The slow_cold `ota` and `gain` figures are those of the same commits at the
slow_cold corner (`signoff/leabit.toml`), and its `ota_step` figures come from
merge 4f65db9. CPU per run: `ota` 45 s to 77 s, `ota_step` and `gain`
together 170 s to 183 s.

The gain row holds at every crossing on the tracked pair with d = 0, 0.118 %
at slow_cold being the worst, and the fast_wcs case that missed before is now
0.050 %. A cascode still cuts off in the 0.4 V steps at three of the four
crossings, since each fold source carries less than the tail
(`doc/notes/ota-fold-ratio.md`). Only at slow_cold, with the slow transistors
and the wcs passives together, do the settled step errors miss their shares
(`doc/notes/ota-step-slow-cold.md`); slow_bcs, with the same transistors,
supply and temperature, meets them. These rows stand in `signoff/pending`.

The burst at fast_hot_low on the same circuits (`signoff sim tb/crossings.toml
convert --corner fast_hot_low --samples 0`, 1529 s of CPU on a shared machine)
gave codes 1, 511, 640 and 1022, a worst error of 0.50 LSB, 1.718 mW of active
power and the model's codes exactly (`agree_lsb` 0).

The case that the review named for the OTA, ff at 1.14 V and 85 C, is kept in CI
as the rows `ota_gain_low_supply` and `gain_low_supply` at fast_hot with vdd and
dvdd at 1.14 V, which is the fast_hot_low crossing.

## Sub-ADC

The sub-ADC was changed before the crossings were run, so its own figures are
given here at the corners of the specification too. Each comparator's
preamplifier has a current-source tail for each pair, so its thresholds hold
when the input or o1 common mode leaves 0.6 V, and the threshold ladder draws
about 2 uA from the references (`doc/notes/subadc-common-mode.md`,
`doc/notes/subadc-reference-load.md`). The bench ramps both thresholds at 0.57 V,
0.6 V and 0.63 V of input common mode in steps of 2 mV, so an error of 1 mV is the
resolution of the ramp. `th_error_mv` below is the worst of its six values.

| Corner | `t_decide_ns` | `th_error_mv` | `i_ref_ua` | `i_pd_ua` | `p_uw` | CPU (s) |
|---|---|---|---|---|---|---|
| typical | 0.61 | 3.0 | 2.03 | 0.081 | 58.5 | 90 |
| slow_cold | 0.94 | 3.0 | 1.86 | 0.058 | 42.3 | 91 |
| fast_hot | 0.46 | 1.0 | 2.23 | 0.181 | 77.6 | 91 |
| fast_hot_low | 0.56 | 1.0 | 2.23 | 0.173 | 62.6 | 109 |
| slow_bcs | 0.90 | 3.0 | 2.26 | 0.060 | 50.2 | 90 |
| fast_wcs | 0.58 | 1.0 | 1.83 | 0.172 | 53.2 | 87 |

The first three rows come from `signoff sim signoff/leabit.toml subadc --corner C
--samples 0` and the others from `tb/crossings.toml`. The decision time is held
at 3 ns (`comparator_decision`). `i_ref_ua` is the DC current that the sub-ADC draws
from vrefp while it is awake. The benches drive each reference through 50 ohm, so
it moves vrefp and vrefn by about 0.1 mV each. With the sub-ADC changed, the `wake`
bench at typical gave code 972 at +360 mV (ideal 972.30, error 0.30 LSB), where it
gave 974 with the first ladder.

Two further runs cover the rest of the sub-ADC's budget. A copy of the deck with
the outer ramps moved to 0.54 V and 0.66 V gave a worst threshold error of 5 mV at
slow_cold and 3 mV at fast_hot. Ten fixed-seed mismatch samples at typical
(`signoff sim tb/crossings.toml subadc --corner typical --samples 10`, row
`subadc_threshold_mismatch`, 1056 s of CPU) gave threshold sigmas of 5.8 mV
(upper) and 6.9 mV (lower) and a worst threshold error of 17 mV, against the offset
budget of 40 mV. The `t_decide_ns` of a mismatch sample is not a decision time,
because a sample whose offset exceeds 5 mV flips at a different strobe of the
bench, so only the nominal runs carry that row.
