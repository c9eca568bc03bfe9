# Interstage gain budget

The residue stage must hold its averaged gain of 2 within 0.25 % (the
specification's limit), and the plan budgets 0.1 % in all: 0.08 % for finite
gain and settling, 0.01 % for mismatch after averaging and 0.01 % for charge
injection and parasitic asymmetry. This page splits the error that the `gain_cases`
bench measures into those terms, case by case, and sets each beside its
budget.

The chained deck is the `gain_cases` bench (`tb/gain_cases.sp`, computed by
`scripts/gain.tcl`), and its worst averaged error is held at typical by the
project's row `gain_every_case`. The specification's `gain` rows keep the
tracked level pair of `tb/gain.sp` (+-180 mV of input with d = 0, offset
cancelled by the pair), because the chained cases miss 0.25 % through charge
terms that act mostly as offsets and whose cause is not found yet. That row
and the missing judgement of every case by the `gain` rows stand in
`signoff/pending`.

Every figure below comes from the chained deck at commit 8c1f765, where it
still ran as `signoff sim signoff/leabit.toml gain --corner C --samples 0`,
with the OTA before its boosters were reworked (extracted OTA and capacitor
array, the other blocks as schematics), unless the row names another run. The
bench runs the stage deck and the stage capacitance deck `model/caps.sp`.

## How the bench measures

The deck runs seven residue cycles with the bias and the phase generator.
Cycle 1 takes a zero input after tracking, and its outputs give the offsets.
Cycle 2 takes a tracked input of 110 mV, and cycles 3 to 7 each sample the o2
of the cycle before, as the converter does, so each 3-clock cycle gives one
case:

| Cycle | d | Input x | Residue 2x - d (of Vr) | Case |
|---|---|---|---|---|
| 2 | 0 | 0.275 | 0.55 | `large_dzero` |
| 3 | +1 | 0.55 | 0.1 | `small_dplus` |
| 4 | 0 | 0.1 | 0.2 | `small_dzero` |
| 5 | +1 | 0.2 | -0.6 | `large_dplus` |
| 6 | -1 | -0.6 | -0.2 | `small_dminus` |
| 7 | -1 | -0.2 | 0.6 | `large_dminus` |

By the feedback factors below, a large residue (220 mV to 243 mV) puts about
80 mV to 90 mV on OTA1's summing node and 130 mV to 145 mV on OTA2's at the
start of a phase, above the 60 mV to 80 mV at which a cascode cuts off
(review R17), and a small one (39 mV to 86 mV) stays below it. These are
estimates from the feedback factors, not readings.

Each value is read 0.5 ns before the clock edge that ends its phase
(`doc/notes/gain-read-before-edge.md`). An error is taken against the ideal
residue 2x - d Vr of the cycle's own input, after the offset of cycle 1, and
printed in percent of that residue. From the charge on OTA1's summing node,
Va = (1 + C2/C1) x - (C2/C1) d Vr + (Csum/C1)(xa - xr), where xa is the
summing node at the end of A, xr the reset level that C1 and C2 stored, and
Csum all the capacitance on the node. OTA2 obeys the same law in S. The
bench therefore splits each averaged error into these terms:

| Figure | Term | What it is |
|---|---|---|
| `err_avg_CASE_pct` | whole error | o2 against 2x - d Vr |
| `fg_avg_CASE_pct` | finite gain | the summing-node error of each OTA against its level at zero output, times Csum/C, which is -1/(beta A) with the OTA's gain at that output |
| `az_avg_CASE_pct` | stored reset levels | the reset levels that the capacitors stored, against those of cycle 1 |
| `other_avg_CASE_pct` | charge terms | the rest: charge injection, the kicks of the request and DAC select edges, capacitor ratio after averaging |
| `settle_CASE_pct` | settling | how far o2 moved in the last 4 ns of S |
| `a1_CASE_db`, `a2_CASE_db` | OTA gain | each OTA's output over its summing-node error, in the stage at the sampling instant |

The feedback factors come from `model/caps.sp`: at typical C1 = C2 =
0.503 pF on a summing node of 1.357 pF (beta1 = 0.371), and C3 + C4 =
1.007 pF on 1.697 pF (beta2 = 0.593). Phases A and H are printed the same way
(`err_a_CASE_pct`, `fg_a_CASE_pct`, `err_h_CASE_pct`, `fg_h_CASE_pct`).

## Results

Averaged errors of each case, in percent of the residue:

| Case | typical | slow_cold | fast_hot | typical, 1.14 V | fast_hot, 1.14 V |
|---|---|---|---|---|---|
| `small_dminus` | -0.434 | +0.100 | -0.603 | -0.372 | -0.640 |
| `small_dzero` | +0.033 | -0.151 | +0.187 | +0.058 | +0.166 |
| `small_dplus` | +0.048 | +0.142 | +0.204 | +0.194 | +0.215 |
| `large_dminus` | -0.045 | -0.114 | +0.016 | -0.030 | -0.003 |
| `large_dzero` | -0.109 | -0.067 | -0.139 | -0.090 | -0.157 |
| `large_dplus` | -0.179 | -0.058 | -0.228 | -0.158 | -0.244 |
| `err_pct` (worst) | 0.434 | 0.151 | 0.603 | 0.372 | 0.640 |

The terms at typical:

| Case | residue (mV) | average | finite gain | reset levels | charge terms | settling | A1 (dB) | A2 (dB) |
|---|---|---|---|---|---|---|---|---|
| `small_dminus` | -86.1 | -0.434 | -0.040 | -0.026 | -0.368 | -0.010 | 79.6 | 80.3 |
| `small_dzero` | 78.4 | +0.033 | -0.061 | +0.005 | +0.088 | +0.006 | 77.3 | 76.9 |
| `small_dplus` | 39.3 | +0.048 | -0.011 | -0.001 | +0.060 | -0.025 | 85.5 | 90.1 |
| `large_dminus` | 228.3 | -0.045 | -0.069 | +0.003 | +0.022 | +0.001 | 76.0 | 74.6 |
| `large_dzero` | 220.0 | -0.109 | -0.064 | -0.001 | -0.044 | +0.005 | 76.7 | 76.6 |
| `large_dplus` | -243.4 | -0.179 | -0.054 | -0.004 | -0.121 | -0.001 | 77.1 | 77.0 |

The in-situ gains of the large cases (74.6 dB to 77.1 dB at typical) sit
beside the 76.8 dB that the `ota` bench gives at typical. With 76.8 dB for
both OTAs and the stage's own feedback factors, 1/(beta1 A1) + 1/(beta2 A2)
predicts -0.063 %, inside the -0.054 % to -0.069 % of the large cases'
finite-gain term. `err_a_pct` is the phase A error of `large_dzero`, the case
that the skew row judges.

## Budget

| Term | Plan's budget | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Finite gain | 0.08 % with settling | -0.069 to -0.011 | -0.093 to +0.156 | -0.088 to -0.040 | `fg_avg` |
| Settling | 0.08 % with finite gain | -0.025 to +0.006 | -0.059 to +0.023 | -0.007 to +0.001 | `settle` |
| Large-signal term | none of its own | -0.184 to +0.419 | -0.102 to +0.088 | -0.394 to +0.650 | (err - fg) of the large case less that of the small case, same d |
| Stored reset levels | inside the charge terms | -0.026 to +0.005 | -0.012 to +0.053 | -0.014 to +0.002 | `az_avg` |
| Mismatch after averaging | 0.01 % | see below | | | `gain_skew` |
| Charge injection and parasitic asymmetry | 0.01 % | -0.368 to +0.088 | -0.068 to +0.077 | -0.532 to +0.257 | `other_avg` |
| Offset (input-referred, mV) | reported | -0.057 | -0.002 | -0.044 | `offset_mv` |
| Whole error, worst case | 0.1 % (target), 0.25 % (limit) | 0.434 | 0.151 | 0.603 | `err_pct` |

At slow_cold the finite-gain term of the small cases with d = +1 and d = -1
turns positive (up to +0.156 %). A positive share is a summing node that has
not reached -Vout/A yet, so the OTAs are still settling there at the
sampling instant, and o2 of `small_dplus` moved -0.059 % of its residue in
the last 4 ns.

The charge terms miss their budget by far at typical and fast_hot, and they
set the worst case. In absolute terms they are +24 uV to +453 uV on o2 in the
chained cycles against -97 uV to -139 uV in cycle 2, the only other tracked
cycle, so most of them act as an offset that is larger after S than after
tracking, with a spread of about 0.2 mV from cycle to cycle. The cycles with
a negative residue carry the largest, and moving the DAC select edges away
from the sampling edge did not change them. Taken against a small residue,
each of these is a large share of it. The cause is not found yet
(`doc/notes/gain-chained-charge-terms.md`).

Mismatch after averaging is read from `gain_skew` (`signoff sim
signoff/leabit.toml gain_skew --corner typical --samples 0`, same commit),
which makes C2 2 % large on both sides. Phase A of `large_dzero` moved to
+0.949 % (`err_a_pct`, at least 0.8 % by the `gain_skew_phase_a` row) and
phase H to -1.014 %, while the averaged errors moved by -0.089 % to +0.026 %
against the nominal run:

| Case | nominal | C2 2 % large | phase A, skewed | phase H, skewed |
|---|---|---|---|---|
| `small_dminus` | -0.434 | -0.470 | -3.859 | +3.310 |
| `small_dzero` | +0.033 | +0.041 | +1.052 | -0.904 |
| `small_dplus` | +0.048 | -0.041 | -9.065 | +9.017 |
| `large_dminus` | -0.045 | -0.019 | +2.744 | -2.664 |
| `large_dzero` | -0.109 | -0.099 | +0.949 | -1.014 |
| `large_dplus` | -0.179 | -0.154 | +2.556 | -2.641 |

With d = +1 or -1 the ratio error reaches the DAC term as well, so a phase
alone is off by (r - 1)(x - d)/(2x - d) of its residue, which is largest at
the small residues. The average keeps only the second-order part, about
(r - 1)^2/2 of d Vr. Scaled from the 2 % skew to the array's budget of 0.1 %,
the averaged term falls by a factor of 400 to under 0.0003 %, inside its
0.01 %. The 20-sample mismatch run of the `gain_mismatch` row was not run
with this bench.

The drawn array's own row (`signoff sim signoff/caparray.toml gain --corner
typical --samples 0`, schematic OTA) gave 0.367 %, with the same worst case.
