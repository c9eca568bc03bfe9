# Leabit datasheet

Leabit is a 10-bit cyclic ADC hard macro for IHP SG13G2. It converts one
channel (I or Q) of a duty-cycled burst receiver at 937.5 kS/s from a 30 MHz
clock, 32 clocks a conversion. Each residue cycle resolves 1.5 bits in a stage
that uses capacitor error averaging: OTA1 amplifies the residue twice, with C1
and then C2 as its feedback capacitor, and OTA2 averages the two results on C3
and C4, so a capacitor mismatch cancels to first order. Both OTAs are
autozeroed. The macro wakes from power-down and delivers its first code
1.166 us after the release, draws 1.56 mW while converting at typical and
1.27 uA between packets at fast_hot (transistor runs with every leaf extracted
in the CI run of commit 17d3043), and no figure is trimmed.

The macro is built from 1.2 V sg13_lv transistors, cap_cmim capacitors and
rppd resistors. Every leaf is drawn in Magic: the two OTAs, the
common-centroid capacitor array, the switch network, the sub-ADC, the phase
generator and the bias. The wires between the leaves are estimated loads,
because the macro is not assembled from the drawn leaves yet. The controller is
synthesisable SystemVerilog (`rtl/leabit_ctrl.sv`).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Analog supply `vdd` | 1.14 | 1.2 | 1.26 | V |
| Logic supply `dvdd` | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock | | 30 | | MHz |
| Conversion rate | | 937.5 | | kS/s |
| Full scale, differential | | 0.8 | | V peak-to-peak |
| Input common mode | | 0.6 | | V |
| `vrefp`, `vrefn`, `vcm` | | 0.8, 0.4, 0.6 | | V |
| Reference and input source impedance | | | 50 (references), 100 (input, each side) | ohm |

One LSB is 0.8 V/1024 = 781.25 uV. The ideal code of a differential input vin
is vin/LSB + 511.5, and an input beyond full scale saturates at code 0 or 1023.

## Ports

The analog macro is the subcircuit `leabit` in `cells/leabit.sp`. The
controller drives it through kit buffer cells (`sg13g2_buf_4`) on `dvdd`.

| Port | Direction | Meaning |
|---|---|---|
| `vdd vss` | supply | analog supply and ground |
| `vinp vinn` | in | differential input |
| `vrefp vrefn vcm` | in | references, each from 50 ohm or less |
| `clk` | in | 30 MHz clock, gated inside by `pd` |
| `pd` | in | analog power-down (`pd_a` of the controller) |
| `trk s a h cmp_en` | in | phase requests of the controller |
| `dacp dacn` | in | registered DAC select of d(k) |
| `init initb` | in | CMFB preset during the wake count |
| `dh dl` | out | sub-ADC latches: x above +1/4, x above -1/4 |

| Controller port | Direction | Meaning |
|---|---|---|
| `clk rst_n pd` | in | clock, reset (active low), power-down request (asynchronous) |
| `dh dl` | in | sub-ADC latches |
| `pd_a` | out | analog power-down, set at once by `pd` or reset and released on the clock |
| `trk s a h cmp_en` | out | phase requests |
| `dacp dacn` | out | DAC select |
| `cmfb_init` | out | CMFB preset |
| `data[9:0] valid` | out | code and its one-clock strobe |

## Timing

A conversion runs nine residue cycles of three clocks each, followed by six
clocks of tracking. Clock n counts 0 to 31 within the frame and k runs 1 to 9.

| n | Phase | What happens |
|---|---|---|
| 27 to 31, 0 | track | C1 and C2 sample the input while OTA1 is in reset. The sub-ADC decides d(1) at the falling edge of n = 0. |
| 3k - 2 | A(k) | C1 is the feedback capacitor and C2 takes the DAC level. C3 samples o1. |
| 3k - 1 | H(k) | C2 is the feedback capacitor and C1 takes the DAC level. C4 samples o1, and the sub-ADC decides d(k + 1). |
| 3k, k < 9 | S(k + 1) | C3 and C4 in parallel are the feedback of OTA2. C1 and C2 sample o2 while OTA1 is in reset. |

The input is sampled at the end of n = 0, and its code appears on `data` with a
one-clock `valid` at n = 28, 28 clocks (0.93 us) later. The controller
accumulates acc = 2 acc + d(k) over ten decisions and puts out
clamp(floor((acc + 1)/2) + 511, 0, 1023).

After `pd` falls the controller needs up to three clocks to synchronise it,
then tracks for W = 4 clocks while the bias settles and the CMFB is preset, and
then converts. The first code arrives 35 to 36 clocks after the release, which
is 1.166 us when `pd` falls just after a rising clock edge (`wake`, extracted
core, CI run of commit eeb56fe). A rising `pd` sets
the synchroniser at once and aborts a conversion in progress, so the macro
powers down even when the clock stops with the request.

## References

While converting, the macro draws a mean of 2.5 uA from `vrefp` and returns
2.4 uA into `vrefn` at typical (2.3 uA to 2.7 uA over the corners, `i_refp_ua`
and `i_refn_ua` of `convert` in the CI run of commit eeb56fe, extracted core): about 2 uA of DC current in the sub-ADC's
threshold ladder and the rest the DAC's charge. Through 50 ohm that moves each
reference by about 0.12 mV, 0.06 % of full scale. In power-down the ladder is off. The
residue stage holds about 1 pF of MIM capacitance from each of `vrefp`, `vrefn`
and `vcm` to `vss`, which takes the DAC's charge at the stage, and a burst with
2 nH in series with each 50 ohm source gave the same codes as without
(`doc/notes/gain-reference-pin.md`).

## Performance

The figures below come from the last whole sign-off run, named at the head of
the tables. The conversion, wake-up, sleep, power, gain and OTA rows are
transistor runs of the whole macro or of the residue stage with every drawn
leaf extracted. The SNDR comes from
the real-number model with its parameters from block runs of the same corner,
and the noise in it is an estimate from `.noise`, because ngspice has no
periodic noise analysis and its devices are silent in transient. The `gain`,
`gain_mismatch`, `gain_low_supply` and `gain_skew` rows, and the `gain` rows of
the drawn array and switch network, run `tb/gain.inc` and judge the tracked
pair of +-180 mV with d = 0 alone.

<!-- datasheet tables: begin -->

The tables below are generated by `scripts/datasheet_tables.tcl` from the
`signoff run` of the .ci/run of commit 17d3043 on a clean clone, so edit the generator, not the tables.
Typical is the worst value at the typical corner against the limit. Min and
max are taken over every corner, crossing and mismatch sample of the row.
Source is what was simulated: "extracted leaves" is a bench that holds
every drawn leaf extracted, with estimated wires between the leaves,
"extracted" is a drawn block's own run, "schematic" a bench of devices
alone, and "model" is the real-number
model with its parameters from block runs of the same corner.

### `leabit`

| Row | Figure | Limit | Source | Min | Typical | Max | Unit | Over |
|---|---|---|---|---|---|---|---|---|
| `convert` | Burst conversion, four DC levels: worst \|code - ideal\| | at most 3 | extracted leaves | 0.5 | 0.5 | 0.5 | LSB | typical, slow_cold, fast_hot |
| `convert_typical` | Burst conversion at the typical corner: worst \|code - ideal\| | at most 3 | extracted leaves | 0.5 | 0.5 | 0.5 | LSB | typical |
| `wake_time` | Power-down release to the first code delivered | at most 1.5 | extracted leaves | 1.166 | 1.166 | 1.166 | us | typical, slow_cold, fast_hot |
| `wake_error` | First code after wake-up: \|code - ideal\| | at most 3 | extracted leaves | 0.3 | 0.3 | 0.3 | LSB | typical, slow_cold, fast_hot |
| `wake_time_stretch` | Stretch: first code delivered within 1.2 us of power-down release | at most 1.2 (stretch) | extracted leaves | 1.166 | 1.166 | 1.166 | us | typical, slow_cold, fast_hot |
| `sleep` | Analog supply current in power-down, clock running | at most 2 | extracted leaves | 0.02524 | 0.06117 | 1.266 | uA | typical, slow_cold, fast_hot |
| `active` | Analog supply power while converting at 937.5 kS/s | at most 3.5 | extracted leaves | 1.561 | 1.561 | 1.561 | mW | typical |
| `gain` | Averaged interstage gain: \|G/2 - 1\| | at most 0.25 | extracted leaves | 0.06746 | 0.09318 | 0.2346 | % | typical, slow_cold, fast_hot |
| `gain_mismatch` | Averaged interstage gain in 20 fixed-seed mismatch samples: \|G/2 - 1\| | at most 0.25 | extracted leaves | 0.01286 |  | 0.1436 | % | typical (20 samples) |
| `ota_gain` | DC open-loop differential gain of each OTA | at least 66 | extracted leaves | 77.73 | 81.48 | 83.81 | dB | typical, slow_cold, fast_hot |
| `ota_phase_margin` | Phase margin of each OTA's differential loop | at least 60 | extracted leaves | 78.79 | 80.68 | 87.01 | deg | typical, slow_cold, fast_hot |
| `cmfb_phase_margin` | Phase margin of each OTA's common-mode loop | at least 45 | extracted leaves | 89.52 | 89.52 | 97.55 | deg | typical, slow_cold, fast_hot |
| `bias_startup` | Bias current within 2 % of final after power-down release or supply ramp | at most 250 | extracted leaves | 52.31 | 69.63 | 97.35 | ns | typical, slow_cold, fast_hot |
| `sndr` | Model SNDR, coherent full-scale sine near Nyquist, kTC estimate included | at least 52 | model | 53.81 |  | 53.81 | dB | slow_cold |
| `sndr_stretch` | Stretch: model SNDR at the slow corner | at least 56 (stretch) | model | 53.81 |  | 53.81 | dB | slow_cold |
| `model_agreement` | Model against transistors on every code of the burst conversion | at most 1 | extracted leaves and model | 0 | 0 | 1 | LSB | typical, slow_cold, fast_hot |
| `logic_failures` | Self-checking logic bench: mismatched codes | at most 0 | RTL | 0 | 0 | 0 |  | typical |
| `logic_checked` | Self-checking logic bench: codes checked | at least 1024 | RTL | 1665 | 1665 | 1665 |  | typical |
| `logic_reset` | Reset test: output bits unknown after reset | at most 0 | RTL | 0 | 0 | 0 |  | typical |
| `flow_violations` | Routed logic: DRC and antenna violations | at most 0 | routed layout | 0 | 0 | 0 |  | typical |
| `flow_setup_slack` | Routed logic: worst setup slack at slow and fast corners, 5 % derate | at least 0 | routed layout | 0.6595 | 0.6595 | 0.6595 | ns | typical |
| `flow_hold_slack` | Routed logic: worst hold slack at slow and fast corners, 5 % derate | at least 0 | routed layout | 0.1416 | 0.1416 | 0.1416 | ns | typical |
| `sleep_clock_stopped` | Analog supply current in power-down when the clock stops before the synchroniser sees an edge | at most 2 | extracted leaves | 0.04837 | 0.09049 | 1.416 | uA | typical, slow_cold, fast_hot |
| `phase_gap` | Smallest non-overlap gap between phases that follow each other | at least 1.5 | extracted leaves | 2.091 | 2.681 | 3.64 | ns | typical, slow_cold, fast_hot |
| `phase_gap_max` | Largest non-overlap gap between phases that follow each other | at most 3 | extracted leaves | 2.245 | 2.901 | 3.927 | ns | typical, slow_cold, fast_hot |
| `comparator_decision` | Sub-ADC decision time at 5 mV of overdrive | at most 3 |  | no value |  |  | ns |  |
| `ota_fold_ratio` | Current of each OTA's weaker fold source over its whole tail current | at least 1.2 | extracted leaves | 0.7254 | 0.7903 | 0.86 |  | typical, slow_cold, fast_hot |
| `ota_booster_margin` | Phase margin of each of the eight gain-booster loops | at least 60 | extracted leaves | 61.37 | 61.37 | 67.53 | deg | typical, slow_cold, fast_hot |
| `subadc_threshold` | Sub-ADC threshold error at 0.57 V, 0.6 V and 0.63 V of input common mode | at most 25 | extracted leaves | 0.9992 | 5.003 | 7.004 | mV | typical, slow_cold, fast_hot |
| `feedback_switch` | Peak Ron of a feedback switch over the output swing, times 1 pF | at most 2 | schematic | 0.1008 | 0.2085 | 1.169 | ns | typical, slow_cold, fast_hot |
| `ota_step_cascode_current` | Lowest cascode current of each OTA during 0.4 V and 0.04 V residue steps | at least 1 | extracted leaves | -1.417 | -0.6268 | 2.546 | uA | typical, slow_cold, fast_hot |
| `ota_step_error_ota1` | Settled error of OTA1 in phase A at the sampling edge, worst of the two step sizes | at most 0.053 | extracted leaves | 0.02406 | 0.03466 | 0.1867 | % | typical, slow_cold, fast_hot |
| `ota_step_error_ota2` | Settled error of OTA2 in phase S at the sampling edge, worst of the two step sizes | at most 0.027 | extracted leaves | 0.005575 | 0.01666 | 0.4331 | % | typical, slow_cold, fast_hot |
| `gain_every_case` | Averaged interstage gain error, worst of d = -1, 0 and +1 at two residue sizes, chained cycles | at most 0.25 | extracted leaves | 0.6925 | 0.6925 | 0.6925 | % | typical |
| `gain_skew` | Averaged interstage gain error with C2 made 2 % large on both sides | at most 0.25 | extracted leaves | 0.08418 | 0.08418 | 0.08418 | % | typical |
| `gain_skew_phase_a` | Gain error of phase A alone with C2 made 2 % large on both sides | at least 0.8 | extracted leaves | 0.9714 | 0.9714 | 0.9714 | % | typical |
| `ota_gain_low_supply` | DC open-loop differential gain of each OTA at 0 V and +-0.4 V of output, ff at 1.14 V and 85 C | at least 66 | extracted leaves | 74.12 |  | 78.97 | dB | fast_hot (dvdd=1.14 vdd=1.14) |
| `gain_low_supply` | Averaged interstage gain \|G/2 - 1\|, ff at 1.14 V and 85 C | at most 0.25 | extracted leaves | 0.2392 |  | 0.2392 | % | fast_hot (dvdd=1.14 vdd=1.14) |

### `ota`

| Row | Figure | Limit | Source | Min | Typical | Max | Unit | Over |
|---|---|---|---|---|---|---|---|---|
| `ota_gain` | Open-loop DC gain of each OTA, drawn and extracted, with its feedback network and load | at least 66 | extracted | 77.59 | 81.38 | 83.75 | dB | typical, slow_cold, fast_hot |

### `caparray`

| Row | Figure | Limit | Source | Min | Typical | Max | Unit | Over |
|---|---|---|---|---|---|---|---|---|
| `gain` | Averaged interstage gain error \|G/2 - 1\| of the residue stage with the drawn array, extracted | at most 0.25 | extracted | 0.0259 | 0.04767 | 0.05046 | % | typical, slow_cold, fast_hot |

### `capswitch`

| Row | Figure | Limit | Source | Min | Typical | Max | Unit | Over |
|---|---|---|---|---|---|---|---|---|
| `gain` | Averaged interstage gain error \|G/2 - 1\| of the residue stage with the drawn switch network, extracted | at most 0.25 | extracted | 0.004194 | 0.004194 | 0.09989 | % | typical, slow_cold, fast_hot |

### `subadc`

| Row | Figure | Limit | Source | Min | Typical | Max | Unit | Over |
|---|---|---|---|---|---|---|---|---|
| `subadc_threshold` | Sub-ADC threshold error at 0.57 V, 0.6 V and 0.63 V of input common mode | at most 25 | extracted | 0.9991 | 5.003 | 7.005 | mV | typical, slow_cold, fast_hot |

### `phasegen`

| Row | Figure | Limit | Source | Min | Typical | Max | Unit | Over |
|---|---|---|---|---|---|---|---|---|
| `phase_gap` | Smallest non-overlap gap between phases that follow each other | at least 1.5 | extracted | 2.114 | 2.707 | 3.675 | ns | typical, slow_cold, fast_hot |

### `bias`

| Row | Figure | Limit | Source | Min | Typical | Max | Unit | Over |
|---|---|---|---|---|---|---|---|---|
| `bias_startup` | Bias current within 2 % of final after power-down release or supply ramp, drawn bias extracted | at most 250 | extracted | 54.5 | 65.91 | 99.4 | ns | typical, slow_cold, fast_hot |

<!-- datasheet tables: end -->

## Power-down and wake-up

A high `pd` sets the controller's synchroniser at once. `pd_a` then opens every
request, the phase generator gates the clock and holds every phase low, the
bias clamps every line at its off rail and the sub-ADC's ladder opens, so no
static path and no toggling node is left on `vdd`. The sleep rows hold with the
clock running and with the clock stopped right after the request.

When `pd` falls, the first code arrives 35 to 36 clocks later: up to three
clocks of synchroniser, four of tracking while the bias settles and the CMFB is
preset (W = 4), and 28 of conversion. The `wake` bench releases `pd` 0.6 ns
after a rising edge, the worst phase, with +360 mV at the input (residues 0.8,
0.6, 0.2 and 0.4 of Vr, so a core that is not ready lands on a wrong code), and
the first code is 972 at every corner, where an ideal converter gives 972.3.

## Linearity and noise

The full ramp and the spectrum come from the model, because a ramp of every
code is far too long for a transistor run. The model's stage takes its OTA
gains at 0 V and +-0.4 V of output, its loop time constants, the change of its
settled gain from a 40 mV to a 400 mV OTA step, its comparator thresholds, its
capacitors with their summing-node parasitics and its sampled noise from block
runs at the same corner (`doc/model.md`).

| Figure | Value | Run |
|---|---|---|
| Worst DNL | -0.126 LSB (code 383) | `make ramp` at typical, commit 29b4e3e, model |
| Worst INL | -0.180 LSB (code 868) | same run |
| Missing codes | none | same run |
| Offset | -0.031 LSB | same run |
| Full-scale error | +0.531 LSB | same run |
| SNDR, 468.5 kHz full-scale sine | 53.81 dB at slow_cold | `model` bench in the CI run of commit eeb56fe, model |
| Sampled noise (estimate from `.noise`) | 107 uV rms at slow_cold, 135 uV at typical | the same `model` run, and `make ramp` at typical |

The SNDR at slow_cold was 60.3 dB before the model took the change of the
settled gain with the step size. At slow_cold OTA2 overshoots in the 0.4 V
step, since a cascode cuts off while it slews (`doc/notes/ota-step-slow-cold.md`),
so the stage's gain at a large residue is 0.6 % above its gain at a small one,
and that distortion sets the SNDR. The stretch row of 56 dB is missed.

The noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model bench integrates the noise of the
tracking network from a `.noise` run and adds it to each sample with a fixed
seed.

The model agrees with the transistor bursts within 1 LSB on every burst code
at every corner (`agree_lsb` of `convert`: 0 at typical and fast_hot, 1 at
slow_cold). On five mismatch seeds at typical on the current design (commit
5a1d8bd) every burst stayed within 0.5 LSB of ideal and the mid-scale code at
0 V was 511 or 512, so the autozero holds the input offset within 1 LSB
(`doc/burst-seeds.md`).

## Figure of merit

With the SNDR of the slow corner (53.81 dB, model) and the active power of the
typical corner (1.547 mW, extracted core), ENOB = (53.81 - 1.76)/6.02 = 8.65
bits, and

FoM = P/(2^ENOB fs) = 1.547 mW/(2^8.65 x 937.5 kS/s) = 4.12 pJ a conversion step.

P counts the analog supply only. The controller's power is not simulated with
the macro, and the flow's power figure assumes a default switching activity, so
it is not quoted.

## Area

| Cell | Area | Size | DRC | LVS |
|---|---|---|---|---|
| `ota` (used twice) | 12,970 um2 | 64.2 um x 202.0 um | 0 errors | match |
| `caparray` | 21,810 um2 | 186.0 um x 117.3 um | 0 errors | match |
| `capswitch` | 24,795 um2 | 130.3 um x 190.4 um | 0 errors | match |
| `subadc` | 13,068 um2 | 42.9 um x 304.5 um | 0 errors | match |
| `phasegen` | 22,652 um2 | 77.8 um x 291.0 um | 0 errors | match |
| `bias` | 22,556 um2 | 137.7 um x 163.8 um | 0 errors | match |
| Drawn leaves, the OTA twice | 130,821 um2 | | | |
| Controller, routed | 4,707 um2 of cells (302 cells with W = 10) | 150 um x 150 um die | 0 routing violations | |

The macro is not assembled from its leaves yet, so its own area, with the
wiring and the spacing between the leaves, is not known. The leaves alone take
0.131 mm2, well over the plan's aim of 0.03 mm2 for the core, which is a target
and not a limit of the specification.

## Plots

| Plot | What it shows | Run and source |
|---|---|---|
| `doc/model-spectrum.png` | output spectrum of the 468.5 kHz full-scale sine, 4096 samples | `tclsh model/run.tcl -sine` at slow_cold on the parameters of a `model` bench run of commit fb0d128, with the model of commit 29b4e3e |
| `doc/model-linearity.png` | DNL and INL of every code | `make ramp` at typical, commit 29b4e3e, model |
| `doc/ota-gain-phase.png` | OTA1's open-loop gain and phase at the three corners | `make circuit_plots`, commit 026d9d0, extracted OTA |
| `doc/gain-skew.png` | averaged and phase A gain error with C2 as drawn and 2 % large, at typical | the same run, extracted OTA and array |
| `doc/ota-layout.png`, `doc/caparray-layout.png`, `doc/capswitch-layout.png`, `doc/subadc-layout.png`, `doc/phasegen-layout.png`, `doc/bias-layout.png` | the six drawn leaves | `make layout_plots`, commit 91f1888 |

![Model spectrum at slow_cold](model-spectrum.png)

![DNL and INL from the model's ramp at typical](model-linearity.png)

![OTA1 open-loop gain and phase at the three corners](ota-gain-phase.png)

![Gain error with and without the 2 % C2 skew](gain-skew.png)

## Limits of this datasheet

The figures below come from the same `.ci/run` of commit 17d3043 as the tables,
every leaf extracted, except where a bullet names a note, whose runs give them.

- Each OTA's fold sources carry 0.73 to 0.86 of its tail current, so a cascode
  cuts off while the OTA slews in a large step, and at slow_cold the settled
  step errors are 0.19 % (OTA1) and 0.43 % (OTA2). The gain rows hold at every
  corner only on the tracked pair with d = 0. On large residues the averaged
  gain fails the 0.25 % at slow_cold (d = +1) and at ss, 1.14 V, 85 C (d = +1
  and d = -1), and the model's SNDR at slow_cold carries this term. The rows
  `ota_fold_ratio` and `ota_step_*` stand in `signoff/pending`.
- The chained gain cases (`gain_cases`) reach 0.69 % at typical, through charge
  terms that act as offsets after S, so every d at two residue sizes is not yet
  within 0.25 % (`doc/gain-budget.md`); on large residues slow_cold and ss,
  1.14 V, 85 C fail as well.

- The leaves are drawn but the macro is not assembled, so the wires between
  the leaves are estimated loads and the macro's own area is not known.
- On the drawn sub-ADC a decision at 5 mV of overdrive takes up to 2.4 ns, and
  the first decision on o1 5.8 ns after the mux turns to it goes wrong in the
  sub-ADC bench (`doc/notes/subadc-decision-time.md`). On the drawn phase
  generator the largest gap is 3.96 ns at slow_cold against 3 ns
  (`doc/notes/phasegen-layout-gap-max.md`). Both rows stand in
  `signoff/pending`.
- The residue stage holds about 1 pF of decoupling on each of vrefp, vrefn and
  vcm, and every bench drives bare pins through 50 ohm. The capacitors are
  schematic devices and are not drawn yet.
- The noise figures and the SNDR are estimates from `.noise` and the model, not
  from a transient noise run of the transistors.

