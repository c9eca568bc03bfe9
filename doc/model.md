# Real-number model

The model of Leabit is `leabit_model` in `model/leabit_model.sv`. It holds the
project's controller, `rtl/leabit_ctrl.sv`, unchanged as instance `ctrl` with its
default wake count, and a real-number residue stage, `leabit_analog` in
`model/leabit_analog.sv`, as instance `analog`. The stage answers the controller's
requests on the clock edges as the macro's phases do and drives the comparator
latches `dh` and `dl` back. It runs in Icarus Verilog 13 (`iverilog -g2012`).

| Port | Direction | Meaning |
|---|---|---|
| `clk rst_n pd` | in | clock, reset and power-down request, as on the controller |
| `vin` | in, `real` | differential input in volts |
| `pd_a` | out | analog power-down of the controller |
| `data[9:0] valid` | out | code and its one-clock strobe |

## How the stage is modelled

Each rising edge closes the phase that has just run, and each falling edge in a
clock with `cmp_en` strobes the comparators. Voltages are differential. The
stage is computed one side at a time with that side's own capacitors, and the
summing nodes sit at -e/2 and +e/2 for an OTA input error e.

| Phase that ends | What the model computes |
|---|---|
| track (n = 27 to 0) | C1 and C2 sample `vin` with kTC noise of rms `ktc_uv`. OTA1 is in reset. |
| A(k) | OTA1 settles from 0 V towards Va = ((C1 + C2) x - C2 d Vr)/C1 - (Ct1/C1) e1(Va). C3 samples the settled o1 with noise. |
| H(k) | OTA1 settles from the end of A towards Vh = ((C1 + C2) x - C1 d Vr)/C2 - (Ct1/C2) e1(Vh). C4 samples it with noise. |
| S(k + 1) | OTA2 settles from 0 V towards o2 = (1 + g(m)) m, with m = (C3 Va + C4 Vh)/(C3 + C4) - (Ct2/(C3 + C4)) e2(m). C1 and C2 sample o2 with noise. |

Here x is the sampled voltage, d the registered decision, Vr = 0.4 V, Ct1 =
C1 + C2 + Cx1 and Ct2 = C3 + C4 + Cx2, where Cx is everything else on the summing
node. The input error e(v) is the integral from 0 V to v of the OTA's inverse
gain, which is interpolated linearly in the output between its value at 0 V and
at +0.4 V or -0.4 V and held beyond, so the compression at full scale appears as
distortion. Newton steps solve each phase for its output. Each phase settles as
v = target + (start - target) exp(-t/tau) over the phase's settling time, with
the closed-loop time constant tau of its OTA. The noise is Gaussian from a fixed
seed, `ktc_uv` on each sample of C1 and C2 and scaled by sqrt((C1 + C2)/C) on
C3 and C4.

The large-signal term g is the change of the stage's settled gain error from a
40 mV residue to a 400 mV residue that the model's own capacitors and OTA gains
do not give. It is zero at the small size, interpolated linearly in the size
of m up to the large one and held beyond it. Only the change is taken, because
the step runs also carry constant terms of their own networks: with the whole
measured error the model gave code 0 for -399 mV at typical, where the
transistors give 1, and with the change alone it gives the transistors' codes
on the nominal run and the seeds' parameter files.

The comparators decide on `vin` at the falling edge of n = 0, and in H(k) on o1
`strobe_ns` after the phase starts, part way through its settling. `dh` is set
above `thr_hi_mv` and `dl` above `thr_lo_mv`.

Without `+params` the stage is ideal: 0.5 pF capacitors, infinite gain, full
settling, thresholds at +-100 mV and no noise. The logic testbench uses it in
that form to check the controller against an ideal 1.5-bit converter, whose code
is floor(vin/LSB + 511.75) within 0 to 1023. `+noise=0` turns the noise off, and
`+seed=N` changes the noise draws (seed 1 by default).

## Parameters

`model/params.tcl` writes the parameter file, one `name value` line each, from
runs at the corner of `$SIGNOFF_HEADER` on the cells of `$SIGNOFF_NETLIST`. Each
block bench is the project's own deck behind the corner's header and cells. The
model reads every parameter or stops, and it also stops on an unknown or
repeated name or a line it cannot read.

| Parameter | Meaning | Run |
|---|---|---|
| `c1p_pf` to `c4n_pf` | C1 to C4 of each side, from bottom plate to summing node | `model/caps.sp`, AC at 1 MHz on the extracted array wired as in the stage |
| `cx1p_pf cx1n_pf` | rest of OTA1's summing node in phase A (array wiring, switches, OTA input pair) | `model/caps.sp`, stage with biased OTAs and held outputs |
| `cx2p_pf cx2n_pf` | rest of OTA2's summing node in phase S | `model/caps.sp` |
| `a1_db_0 a1_db_pos a1_db_neg` | OTA1 gain at 0 V, +0.4 V and -0.4 V of output | `tb/ota.sp` |
| `a2_db_0 a2_db_pos a2_db_neg` | the same for OTA2 | `tb/ota.sp` |
| `tau1_ns tau2_ns` | 1/(2 pi fc) from the loop crossover fc in each OTA's own network | `tb/ota.sp` |
| `settle_ns` | one clock less the largest phase gap and the early lead | `tb/phasegen.sp` |
| `strobe_ns` | half a clock less the largest phase gap | `tb/phasegen.sp` |
| `thr_hi_mv thr_lo_mv` | comparator thresholds at 0.6 V of common mode, offsets included | `model/subadc.sp`, a rising ramp of 2 mV a strobe over 42 mV either side of each nominal threshold |
| `gain_small_mv gain_small_pct` | settled gain error of the stage at a 40 mV residue, the signed errors of OTA1 in A and OTA2 in S added | `tb/ota_step.sp`, each OTA stepped from reset into its own network |
| `gain_large_mv gain_large_pct` | the same at a 400 mV residue | `tb/ota_step.sp` |
| `ktc_uv` | rms noise sampled on C1 and C2 at the end of tracking | `model/noise.sp`, `.noise` from 1 kHz to 100 GHz |

The noise is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so `model/noise.sp` holds the stage in its tracking
state (input through 100 ohm, input switches closed, OTA1 in unity-gain reset)
and integrates the noise of the mean voltage across C1 and C2. The estimate holds
the switches, the input resistors, OTA1 in its reset loop and the bias with its
rppd resistors. `params.tcl` prints the share of the switches and of the rppd
resistors and fails when either is zero, or when the devices' terms miss the
total by more than 5 % (`doc/notes/model-noise-device-totals.md`). The deck never
sets `.options klu`, which breaks `.noise`.

## Running

| Command | What it does |
|---|---|
| `make model` | Runs the `model` bench at the typical corner (`CORNER=slow_cold` for another) and prints its figures. |
| `make ramp` | Runs the ramp at the typical corner with that corner's parameters, through a bench in `build/ramp/ramp.toml`, and prints DNL, INL, offset and full-scale error. |
| `tclsh model/run.tcl -sine ?-params FILE?` | 4096 conversions of a 0.4 V sine of 2047 cycles, fin = 468.521 kHz at 937.5 kS/s. Prints `sndr_db` and writes `spectrum.txt`. |
| `tclsh model/run.tcl -levels -399 0 100.4 399 ?-params FILE?` | One conversion of each DC level in mV, noise off. Prints one `code = N` line a level, in order. |
| `tclsh model/run.tcl -ramp ?-params FILE? ?-steps N?` | A staircase from 4 LSB below to 4 LSB above full scale, N levels a LSB (64 by default), noise off. Writes `linearity.txt` and prints the worst DNL and INL, the offset and the full-scale error. |

`run.tcl` builds the model with its testbench `model/leabit_tb.sv` into the folder
given by `-dir` (`build/model` by default). The sine testbench sets each input
value half a clock before the edge that uses it, so the comparators and the
sampling edge see the exact sine at their instants. The SNDR comes from an FFT of
the codes (`model/measure.tcl`), with every bin but DC and the tone's own counted
as noise and distortion. `spectrum.txt` holds `frequency_hz level_dbfs` for each
bin, where 0 dBFS is a sine of 512 codes. `linearity.txt` holds `code dnl_lsb
inl_lsb` for codes 1 to 1022. The transitions come from the code counts of the
staircase, INL is taken against the line through the first and last
transitions, the offset is the first transition against its ideal place of
-511 LSB, and the full-scale error is the last transition against +511 LSB.

## Results

The figures below come from the model with parameters from the extracted OTA
and array and the schematics of the other blocks (source: "model, parameters
from extracted OTA and array"). Each corner is one run of `signoff sim
signoff/leabit.toml model --corner C` on the circuits of commit cd30f5e (the
OTA with the faster gain boosters of `doc/notes/ota-booster-current.md`), and
the ramp is `make ramp` on the same commit.

| Parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| C1, C2 of each side (pF) | 0.5035 | 0.5528 | 0.4541 |
| C3, C4 of each side (pF) | 0.5036 | 0.5529 | 0.4542 |
| Cx1 p / n (pF) | 0.353 / 0.347 | 0.344 / 0.338 | 0.367 / 0.361 |
| Cx2 p / n (pF) | 0.689 / 0.691 | 0.650 / 0.652 | 0.713 / 0.715 |
| OTA1 gain at 0 V, +0.4 V, -0.4 V (dB) | 78.13, 76.87, 76.87 | 78.65, 77.16, 77.16 | 77.05, 75.75, 75.75 |
| OTA2 gain at 0 V, +0.4 V, -0.4 V (dB) | 78.09, 76.82, 76.82 | 78.64, 77.16, 77.15 | 76.84, 75.48, 75.48 |
| tau1, tau2 (ns) | 2.43, 2.01 | 2.38, 2.00 | 2.19, 1.89 |
| settle_ns, strobe_ns | 30.67, 14.51 | 29.78, 13.85 | 31.26, 14.95 |
| thr_hi_mv, thr_lo_mv | 99.0, -99.0 | 99.0, -99.0 | 99.0, -99.0 |
| ktc_uv (estimate) | 144.1 | 109.9 | 162.0 |
| noise of the switches, of the rppd resistors (uV) | 55.2, 0.98 | 70.1, 0.60 | 55.4, 1.32 |

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `sndr_db` | 59.61 | 60.32 | 59.07 |
| `enob_bits` | 9.61 | 9.73 | 9.52 |
| CPU time of the bench, user + system (s) | 163 | 219 | 143 |

The `sndr` row (at least 52 dB at slow_cold) and its stretch row (56 dB) are met
with 60.32 dB. The summing nodes carry more than the plan's 0.25 pF, so the
feedback factors at typical are 0.37 for OTA1 and 0.59 for OTA2. Counting the
later samples as the model draws them, the input-referred noise is about 1.29
times `ktc_uv`, which is 186 uV at typical against 226 uV of quantization
noise. Lower gain costs SNDR quickly. With the slow_cold parameters of the
OTA before the booster change and both OTAs at the same gain at every output,
the model gave 53.9 dB at 58 dB of gain and 50.6 dB at 54 dB. With both time
constants at 5 ns it gave 55.0 dB, and at 6 ns 48.4 dB.

The ramp at typical (64 levels a LSB, 66049 conversions) found no missing code.

| Ramp figure | typical |
|---|---|
| Worst DNL | -0.141 LSB (code 638) |
| Worst INL | -0.190 LSB (code 866) |
| Offset | -0.047 LSB |
| Full-scale error | +0.547 LSB |

The ideal model has both the offset and the full-scale error at +0.25 LSB, which
is where the redundant code puts its transitions, so finite gain moves each end
out by about 0.3 LSB. With the typical parameters the burst levels -399,
0, +100.4 and +399 mV give codes 1, 511, 640 and 1022, which the `convert`
bench compares with the transistor burst at every corner (`agree_lsb`).

## What the model leaves out

The model has no charge injection, no slewing and one time constant for each
OTA, taken from the crossover of the loop in the `ota` bench's network, whose
summing node holds an estimated 0.25 pF rather than the 0.35 pF and 0.69 pF
measured above. The transistor `gain` bench gives 0.003 % at typical, 0.126 % at
slow_cold and 0.048 % at fast_hot, against the model's 0.05 % to 0.06 % from finite
gain alone, so effects beyond the model's reach cancel part of the error at
typical and add to it at slow_cold (`doc/notes/ota-slow-cold-settling.md`). The
extracted array gives C1 equal to C2 and C3 equal to C4 at every corner, so the
model draws no capacitor mismatch. The comparators have no hysteresis and no
metastability, and their thresholds come from a 0.6 V common mode only. The
noise in the amplifying phases and the noise of the references are not modelled.
