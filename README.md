# Leabit

Leabit is a 10-bit cyclic ADC hard macro for IHP SG13G2. It converts one
channel of a duty-cycled burst receiver at 937.5 kS/s from a 30 MHz clock,
which is 32 clocks a conversion. Each residue cycle resolves 1.5 bits in a
stage that uses capacitor error averaging: OTA1 amplifies the residue twice,
with C1 and then C2 as its feedback capacitor, and OTA2 averages the two
results on C3 and C4, so capacitor mismatch cancels to first order. Both OTAs
are autozeroed. A small SystemVerilog controller sequences wake-up and the
residue cycles and adds the redundant digits into the code. The macro wakes
from power-down and delivers its first code within 1.5 us, and it draws under
2 uA between packets.

The circuits are hand-written SPICE on 1.2 V sg13_lv transistors, cap_cmim
capacitors and rppd resistors. Every leaf is drawn in Magic by its own script
in `layout/`: the OTA (used twice), the common-centroid capacitor array, the
switch network, the sub-ADC, the phase generator and the bias. Every macro
bench simulates their extracted netlists. The wires between the leaves are
estimated loads in `cells/residue.sp` and `cells/leabit.sp`, because the macro
is not assembled from the drawn leaves yet.

## Block diagram

```
 vinp/vinn --100R--+--> capswitch ---- caparray (C1 C2 per side for OTA1, C3 C4 for OTA2)
                   |        |   \_____ OTA1, residue amplifier ---- o1p/o1n --+
                   |        |_________ OTA2, averager ------------- o2p/o2n   |
                   +--> subadc (mux: vin on ptrk, o1 on ph) --> dh, dl --> controller
 clk --------------> phasegen <-- trk s a h cmp_en <-- controller (SystemVerilog)
 pd ----------------------------------------> synchroniser, controller --> pd_a
 bias (beta multiplier) --> vbn vbnc vbp vbpc vcmfb --> OTA1, OTA2
 controller --> dacp dacn (to capswitch), cmfb_init (to both OTAs), data[9:0], valid
```

## Results

The figures below come from the `signoff run` of `.ci/run` on a clean clone of
commit 17d3043 (`build/signoff/leabit/spec/values.csv`). They are given at the
three corners of the specification: typical (tt, 1.2 V, 27 C), slow_cold (ss,
1.14 V, -40 C, wcs passives) and fast_hot (ff, 1.26 V, 85 C, bcs passives).
Source: "extracted" means that the run simulated every drawn leaf from its
extraction, with the kit's logic cells of the benches and the wires between
the leaves as schematic elements (signoff labels such a run "schematic", since
some cells are); "schematic" means that the bench holds no drawn block;
"model" is the real-number model with its parameters from block runs of the
same corner. Where a row gives two figures, the first is OTA1 and the second
OTA2. Units are those of the limit, and a figure in bold misses its limit and
stands in `signoff/pending`. The datasheet (`doc/datasheet.md`) gives every
row with its minimum, typical and maximum, and the model's linearity and noise.

| Row | Figure | Limit | Source | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| `convert` | Burst conversion, worst error | at most 3 LSB | extracted | 0.50 | 0.50 | 0.50 |
| `model_agreement` | Model against transistors, burst codes | at most 1 LSB | extracted and model | 0 | 1 | 0 |
| `active` | Active power | at most 3.5 mW | extracted | 1.56 | | |
| `wake_time` | Wake-up to the first code | at most 1.5 us | extracted | 1.166 | 1.166 | 1.166 |
| `wake_time_stretch` | The same against the stretch row | at most 1.2 us | extracted | 1.166 | 1.166 | 1.166 |
| `wake_error` | First code after wake-up, error | at most 3 LSB | extracted | 0.30 | 0.30 | 0.30 |
| `sleep` | Sleep current, clock running | at most 2 uA | extracted | 0.061 | 0.025 | 1.266 |
| `sleep_clock_stopped` | Sleep current, clock stopped with pd | at most 2 uA | extracted | 0.091 | 0.048 | 1.416 |
| `gain` | Averaged interstage gain error, tracked pair with d = 0 | at most 0.25 % | extracted | 0.093 | 0.067 | 0.235 |
| `gain_mismatch` | The same, 20 mismatch samples at typical | at most 0.25 % | extracted | 0.013 to 0.144 | | |
| `gain_low_supply` | The same, ff at 1.14 V and 85 C | at most 0.25 % | extracted | | | 0.239 |
| `gain_every_case` | Worst of every d at two residue sizes, chained cycles | at most 0.25 % | extracted | **0.693** | | |
| `gain_skew` | The same as `gain` with C2 made 2 % large | at most 0.25 % | extracted | 0.084 | | |
| `gain_skew_phase_a` | Phase A alone with C2 made 2 % large | at least 0.8 % | extracted | 0.97 | | |
| `ota_gain` | OTA DC gain at 0 V and +-0.4 V of output, worst | at least 66 dB | extracted | 81.5 | 82.7 | 77.7 |
| `ota_gain_low_supply` | The same, ff at 1.14 V and 85 C | at least 66 dB | extracted | | | 74.1 |
| `ota_phase_margin` | OTA phase margin, OTA1 / OTA2 | at least 60 deg | extracted | 80.7 / 81.5 | 87.0 / 80.8 | 78.8 / 81.2 |
| `cmfb_phase_margin` | CMFB phase margin, worst | at least 45 deg | extracted | 89.5 | 97.3 | 89.9 |
| `ota_booster_margin` | Gain-booster loop margin, worst of eight | at least 60 deg | extracted | 61.4 | 61.5 | 62.3 |
| `ota_fold_ratio` | Fold source over the whole tail current | at least 1.2 | extracted | **0.79** | **0.86** | **0.73** |
| `ota_step_cascode_current` | Lowest cascode current in the OTA steps | at least 1 uA | extracted | **-0.63** | **-1.42** | 1.09 |
| `ota_step_error_ota1` | OTA1's settled step error | at most 0.053 % | extracted | 0.035 | **0.187** | 0.024 |
| `ota_step_error_ota2` | OTA2's settled step error | at most 0.027 % | extracted | 0.017 | **0.433** | 0.006 |
| `bias_startup` | Bias settling, worst of pd release and supply ramp | at most 250 ns | extracted | 69.6 | 97.3 | 56.8 |
| `sndr` | Model SNDR, full-scale sine near Nyquist | at least 52 dB | model | | 53.81 | |
| `sndr_stretch` | The same against the stretch row | at least 56 dB | model | | 53.81, missed | |
| `phase_gap` | Smallest phase gap | at least 1.5 ns | extracted | 2.68 | 3.64 | 2.09 |
| `phase_gap_max` | Largest phase gap | at most 3 ns | extracted | 2.90 | **3.93** | 2.24 |
| `comparator_decision` | Comparator decision at 5 mV | at most 3 ns | extracted | **12.26** | **none** | **11.46** |
| `subadc_threshold` | Threshold error at 0.57, 0.6 and 0.63 V of common mode | at most 25 mV | extracted | 5.0 | 7.0 | 7.0 |
| `feedback_switch` | Feedback switch Ron times 1 pF | at most 2 ns | schematic | 0.21 | 1.17 | 0.10 |
| `logic_failures`, `logic_checked`, `logic_reset` | Logic bench and reset test | 0, at least 1024, 0 | RTL | 0, 1665, 0 | | |
| `flow_violations`, `flow_setup_slack`, `flow_hold_slack` | Routed controller, slow and fast corners, 5 % derate | 0, at least 0 ns, at least 0 ns | routed layout | 0, 0.660, 0.142 | | |

The burst codes were 1, 511, 640 and 1022 at every corner, for ideal codes of
0.78, 511.50, 640.01 and 1022.22. The model gave the same codes at typical and
fast_hot, and 0, 511, 640 and 1023 at slow_cold. The wake-up code at +360 mV was 972 (ideal 972.30)
at every corner. The `comparator_decision` figures come from
`signoff sim signoff/leabit.toml subadc` at each corner on commit 647ae84,
whose bench mends the table of decision slots; in the CI run the bench read
one slot from the wrong output and printed no decision time. At slow_cold dl
does not fall back 5 mV below the lower threshold found, so no time is
printed there. The crossings of the corners are in `doc/crossings.md`, and
the budget of the gain error term by term in `doc/gain-budget.md`.

Each OTA's fold sources carry less than its tail current, so a cascode cuts
off while the OTA slews in a large step. Three attempts to raise the ratio
within the OTA's power cost the settling at slow_cold
(`doc/notes/ota-fold-ratio.md`), and at slow_cold OTA2 overshoots in a 0.4 V
step (`doc/notes/ota-step-slow-cold.md`). The model takes that change of gain
with the residue size, which puts its SNDR at 53.81 dB where it gave 60.32 dB
before. The chained gain cases miss 0.25 % through charge terms that act as
offsets after phase S, whose cause is not found
(`doc/notes/gain-chained-charge-terms.md`), so the `gain` rows still judge the
tracked level pair. With every leaf extracted the chained cases reach 0.69 %
(0.43 % with the OTA and the array alone extracted), and the tracked pair
0.235 % at fast_hot and 0.239 % at ff 1.14 V 85 C (0.038 % and 0.056 %
before), within the 0.25 % of the row but with little margin; which leaf's
extraction moves it was not split. The drawn phase generator's largest gap
and the drawn sub-ADC's decisions miss their rows
(`doc/notes/phasegen-layout-gap-max.md`, `doc/notes/subadc-decision-time.md`).
Every row that is not met stands in `signoff/pending` with its best figure.

### References

Each bench drives vrefp, vrefn and vcm from 0.8 V, 0.4 V and 0.6 V through
50 ohm, and the macro assumes a reference source of that impedance or lower.
While converting, the macro draws a mean of 2.55 uA from vrefp and returns
2.45 uA into vrefn at typical (`i_refp_ua` and `i_refn_ua` of `convert` in the
same CI run, extracted OTA and array): about
2 uA of DC current in the sub-ADC's threshold ladder, the rest the DAC's
charge. Through 50 ohm that moves each reference by about 0.12 mV, so the span
vrefp - vrefn shrinks by about 0.24 mV, 0.06 % of full scale. In power-down
the ladder is off. The residue stage holds about 1 pF of MIM capacitance from
each of vrefp, vrefn and vcm to vss, which takes the DAC's charge at the stage,
and every bench drives the bare pins (`doc/notes/gain-reference-pin.md`). A burst
with 2 nH in series with each 50 ohm source gave the same codes as without.

### Layout

| Cell | Area | Size | DRC | LVS | Plot |
|---|---|---|---|---|---|
| `ota` | 12,970 um2 | 64.2 um x 202.0 um | 0 errors | match | `doc/ota-layout.png` |
| `caparray` | 21,810 um2 | 186.0 um x 117.3 um | 0 errors | match | `doc/caparray-layout.png` |
| `capswitch` | 24,795 um2 | 130.3 um x 190.4 um | 0 errors | match | `doc/capswitch-layout.png` |
| `subadc` | 13,068 um2 | 42.9 um x 304.5 um | 0 errors | match | `doc/subadc-layout.png` |
| `phasegen` | 22,652 um2 | 77.8 um x 291.0 um | 0 errors | match | `doc/phasegen-layout.png` |
| `bias` | 22,556 um2 | 137.7 um x 163.8 um | 0 errors | match | `doc/bias-layout.png` |

The areas, DRC and LVS are those of each leaf's own `signoff run` in the same
CI run. Every configuration but `capswitch.toml` ended in SIGNOFF PASS, and
`capswitch.toml` in SIGNOFF OPEN, because its planted 2.5 fF output line
escapes the gain row and stands in `signoff/pending` beside a 6 fF one that is
caught. The plots are made by `make plots` (`scripts/plot_layout.py`, KLayout)
from the GDS that `make layout` builds. GDS and extraction output are never
committed.

## Running

You need the tools of this machine's image: ngspice 45 with its XSPICE
`d_cosim` code model and `ivlng`, Icarus Verilog 13 (built with libvvp),
tclsh 8.6 with tcllib, GNU make, Magic, Netgen, KLayout, OpenROAD with Yosys
and OpenROAD-flow-scripts under `$FLOW_HOME`, gnuplot with the pngcairo
terminal (Debian's `gnuplot-nox`, which `.ci/run` installs when it is missing),
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed
off. A last line of `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | Draws and extracts the core, runs the burst of four conversions at the typical corner on the transistors, then the model on the same levels with that corner's block parameters, and prints each code with its error and the model's agreement. Set `CORNER=slow_cold` or `CORNER=fast_hot` for another corner. |
| `make test` | Builds the controller and the core from source, runs the project's own tests, runs `signoff run` whole on every configuration in `signoff/`, prints `signoff/pending` and ends with a line `N passed, N failed`. This is what `.ci/run` calls. |

`make wake`, `make sleep`, `make gain`, `make gain_skew`, `make gain_cases`,
`make ota`, `make ota_step`, `make bias`, `make phasegen`, `make subadc`,
`make ron` and `make model` run one bench at one corner in the same way.
`gain_cases` runs seven chained residue cycles and prints the signed error of
phase A, phase H and the average for every d at two residue sizes, with its
terms (`doc/gain-budget.md`), and `ota_step` steps each OTA into its own
network by 0.4 V and 0.04 V and prints its lowest cascode current and its
settled errors. `make logic` runs the logic bench and
the reset test in Icarus, and `make flow` takes the controller through the
flow. `make ramp` runs the model's ramp at one corner (DNL and INL of every
code), `make seeds` runs the burst at typical on five mismatch seeds
(`doc/burst-seeds.md`), and `make plots` writes the datasheet's plots (run
`make model ramp` first for the model's curves). `make layout` draws the six
leaves with Magic into `build/layout/`, and `make extract` writes the
extracted netlists that the macro benches simulate, with the fingers of each
device merged. Each bench prints its figures
as `name = number`, and the run folder is `build/signoff/leabit.sim.BENCH/`.

## Ports

The analog macro is the subcircuit `leabit` in `cells/leabit.sp`. The
controller `rtl/leabit_ctrl.sv` drives it through output cells on `dvdd`.

| Port | Direction | Meaning |
|---|---|---|
| `vdd vss` | supply | analog supply, 1.14 V to 1.26 V, and ground |
| `vinp vinn` | in | differential input, 0.8 V peak-to-peak full scale at 0.6 V common mode |
| `vrefp vrefn vcm` | in | 0.8 V, 0.4 V and 0.6 V references |
| `clk` | in | 30 MHz clock, gated inside by `pd` |
| `pd` | in | analog power-down (`pd_a` of the controller) |
| `trk s a h cmp_en` | in | phase requests of the controller |
| `dacp dacn` | in | registered DAC select of d(k) |
| `init initb` | in | CMFB preset during the wake count (`cmfb_init` and its complement) |
| `dh dl` | out | sub-ADC latches: x above +1/4, x above -1/4 |

| Controller port | Direction | Meaning |
|---|---|---|
| `clk rst_n pd` | in | clock, reset, power-down request (asynchronous) |
| `dh dl` | in | sub-ADC latches |
| `pd_a` | out | analog power-down, set at once by `pd` or reset and released on the clock |
| `trk s a h cmp_en` | out | phase requests |
| `dacp dacn` | out | DAC select |
| `cmfb_init` | out | CMFB preset |
| `data[9:0] valid` | out | code and its one-clock strobe |

The leaf cells keep the ports of the plan with these changes. `subadc` takes
`ptrk ptrkb ph phb` in place of `trk`, so that its input mux switches on
phases that change after the early phases. `phasegen` has one more output
pair, `pr2 pr2b`, the reset of OTA2, which is high whenever `ps` is low and
does not overlap it. `capswitch` names the plates it drives (`c1pb c2pb` and
both plates of C3 and C4), since the tops of C1 and C2 sit on the summing
nodes `x1p x1n` of OTA1.

## Timing

A conversion runs nine residue cycles of three clocks each, followed by six
clocks of tracking. Clock n counts 0 to 31 within the frame and k runs 1 to 9.

| n | Phase | What happens |
|---|---|---|
| 27 to 31, 0 | track | C1 and C2 sample the input while OTA1 is in reset. The sub-ADC decides d(1) at the falling edge of n = 0. |
| 3k - 2 | A(k) | C1 is the feedback capacitor and C2 takes the DAC level. C3 samples o1. |
| 3k - 1 | H(k) | C2 is the feedback capacitor and C1 takes the DAC level. C4 samples o1, and the sub-ADC decides d(k + 1). |
| 3k, k < 9 | S(k + 1) | C3 and C4 in parallel are the feedback of OTA2. C1 and C2 sample o2 while OTA1 is in reset. |

The controller takes d(k) at the rising edge that starts A(k), accumulates
acc = 2 acc + d(k) over ten decisions, and puts out
clamp(floor((acc + 1)/2) + 511, 0, 1023) with a one-clock `valid` at n = 28.
The ideal code of an input is vin/LSB + 511.5 with an LSB of 781.25 uV.

After `pd` falls the controller needs up to three clocks to synchronise it,
then tracks for W = 4 clocks while the bias settles and the CMFB is preset
(two clocks of preset, then two with the CMFB free), and then converts. The
first code therefore arrives 35 to 36 clocks (about 1.17 us) after the
release. The bias settles within 90 ns at every corner, well inside the
133 ns of the wake count. A rising `pd` sets the synchroniser at once,
so the macro powers down even when the clock stops with the request.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: `ota`, `bias`, `caparray`, `capswitch`, `subadc`, `phasegen`, and the levels above, `residue` and `leabit` |
| `rtl/` | the controller and its `d_cosim` wrapper |
| `model/` | the real-number model (`leabit_model.sv`, `leabit_analog.sv`), its testbench, its parameter script (`params.tcl`, which runs the ota, ota_step and phasegen benches and its own sub-ADC, capacitance and noise decks), its runs (`run.tcl`), the `model` bench (`bench.tcl`) and its measures (`measure.tcl`) |
| `tb/` | ngspice benches, `macro.inc` (the supplies, references, clock and input of the macro benches), `ctrl.inc` (the controller with its output cells), and the Icarus logic and reset testbenches |
| `layout/` | one Magic Tcl script a leaf, and `extblock.tcl`, which adds the EXTBlock layer that Magic leaves out of every rppd resistor to the written GDS |
| `flow/` | the controller through OpenROAD-flow-scripts on ihp-sg13g2 (`config.mk`, `constraint.sdc`, `run.tcl`) |
| `scripts/` | `convert.tcl` (the burst and the model's agreement), `codes.tcl` (code errors of a run), `gain.tcl` (the signed errors and terms of the chained gain cases), `agree.tcl` (model against transistor codes), `logic.tcl` (the logic bench), `flow_figures.tcl` (violations and slack of the routed controller), `merge_fingers.tcl` (merges the fingers of an extracted leaf), `plot_layout.py` and `plot_curves.tcl` (plots), `plots.toml` (the plot benches, kept out of `signoff/`), `datasheet_tables.tcl` (the datasheet's figure tables) and `test.tcl` (the test command) |
| `signoff/` | `leabit.toml` (the macro), one configuration of kind analog for each drawn leaf (`ota.toml`, `caparray.toml`, `capswitch.toml`, `subadc.toml`, `phasegen.toml`, `bias.toml`), the locked limits and `pending` |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the model, the logic bench, the burst on five seeds, the design review table, CPU times, crossings, switch sweep, plots and the notes on design failures |
