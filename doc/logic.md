# Leabit logic

The controller `rtl/leabit_ctrl.sv` is checked in three ways. A self-checking
testbench runs it inside the real-number model and compares every code with
an ideal 1.5-bit cyclic converter, a reset test starts it from unknown
registers, and the kit's stock OpenROAD flow takes it to a routed layout that
is timed at the slow and the fast corner. The first two are the `logic` bench
and the third is the `flow` bench of `signoff/leabit.toml`. Both are command
benches with `no_corners`, and their rows are judged at the typical corner
only.

## Logic testbench

`tb/logic_tb.sv` instantiates `leabit_model` (`model/leabit_model.sv`), which
holds the controller under the instance name `ctrl`. It passes no `+params`,
so the analog part of the model is ideal. The testbench drives a 30 MHz clock
(33.333 ns) and a differential input `vin` in volts, sets each new level just
after the previous code's `valid` while the stage tracks, and reads the code
1 ns after `valid` rises.

The run has four parts, all from the fixed seed 20261222:

| Part | Conversions | What is checked |
|---|---|---|
| First wake-up | 1 | the first code and its clock count after `pd` falls |
| Ramp | 1024 | every code from 0 to 1023 once, each from a level near the middle of its step |
| Random levels | 512 | levels drawn uniformly from -440 mV to +440 mV, so both clamps are reached |
| Power-down | 64 + 64 | `pd` asserted at a random clock of a conversion, held for up to 40 clocks, released at a random point of a clock, followed by one more conversion |

Every code is compared with the code that the testbench computes for its level
without the RTL. The testbench runs ten decisions of x(k+1) = 2 x(k) - d(k) on
x = vin/Vr with Vr = 0.4 V and thresholds at x = +-1/4, accumulates
acc = 2 acc + d, and takes clamp(floor((acc + 1)/2) + 511, 0, 1023). A level is
used only if no residue comes within 1e-4 Vr of a threshold, so the model and
the testbench cannot decide a level differently by rounding. A code also fails
if it lies more than 1 LSB (781.25 uV) from vin/LSB + 511.5 for a level inside
+-0.4 V.

In the power-down part a code fails unless `pd_a` is high and `valid` low right
after `pd` rises, no code comes out while `pd` is high, and the first code after
the release comes out exactly 3 + W + 28 rising clock edges after `pd` falls.
W is read from the controller's parameter `ctrl.WAKE` at run time, so the check
follows any change of the wake count. The first wake-up after reset is checked
in the same way. A wait for a code gives up after a set number of clocks and
counts a failure, and the whole run stops with an error if it passes a bound of
clocks set from the number of conversions.

The testbench prints `failures = N` and `checked = N`. The first 20 failures are
printed as `FAIL:` lines.

## Reset test

`tb/reset_tb.sv` holds two controllers, one with `pd` low and one with `pd`
high. Both start with every register unknown (`pd` of the second is unknown
too), and the test stops with an error if no output is unknown at that point.
It then asserts `rst_n` and counts the output bits of both controllers that are
X or Z:

1. 3 ns after `rst_n` falls, before any clock edge;
2. after two rising clock edges in reset;
3. three rising clock edges after `rst_n` is released, with `dh` and `dl` still
   unknown.

Each count covers `pd_a trk s a h cmp_en dacp dacn cmfb_init data[9:0] valid`,
20 bits a controller. The test prints the sum as `unknown = N`.

## Running the logic bench

`make logic` runs `tclsh scripts/logic.tcl`, which compiles each testbench with
`iverilog -g2012`, runs it with `vvp`, keeps its log, and prints `failures`,
`checked` and `unknown`. It works in `$SIGNOFF_DIR` under `signoff` and in
`build/logic/` otherwise. The script exits non-zero when a compile or a run
fails, or when a count is missing, printed twice or not a whole number.

## Flow

`flow/run.tcl` runs the stock OpenROAD-flow-scripts Makefile in `$FLOW_HOME`
on the platform ihp-sg13g2 with `flow/config.mk`, from synthesis to the final
layout, in `build/flow/`. It empties that folder first, so no earlier result is
reused. Yosys reads the RTL through its slang front end. The settings that
differ from the platform's are:

| Setting | Value | Why |
|---|---|---|
| `CORNERS` | `slow fast` | repair at both corners, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty |
| `DIE_AREA`, `CORE_AREA` | 150 um square, 100 um core | the stock power ring needs a core of about 100 um |
| `MAKE_TRACKS` | 0.48 um by 0.42 um on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 | shorter global routing |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 binds the tree too |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold margin at repair |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the SDC is read again on the built tree before timing repair |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | decap cells break rule M1.b |

The constraints in `flow/constraint.sdc` are:

| Port | Constraint |
|---|---|
| `clk` | 33.333 ns, 0.2 ns transition, 0.1 ns setup and 0.05 ns hold uncertainty |
| `dh dl` | from the falling edge, at most 6 ns and at least 1 ns, since the comparators strobe on that edge and hold their decision until the next strobe |
| `pd_a trk s a h cmp_en dacp dacn cmfb_init` | must reach the pin within 2 ns of the rising edge, inside the non-overlap gap that follows it |
| `data[9:0] valid` | half a period for a receiver on the next edge |
| `pd rst_n` | untimed, because both are asynchronous and reach the registers through the `pd` synchroniser |
| every output | 20 fF of load, an sg13g2_buf_4 input and wire |
| every cell and wire | 5 % derate, early 0.95 and late 1.05 |

Note that `rst_n` also clears `data` directly. Its release cannot race a code,
because `pd_a` holds the frame idle for two more clocks.

After the flow, `flow/checks.tcl` runs the detailed router's DRC check
(`drt::check_drc`) and `check_antennas` on `6_final.odb`, and `flow/timing.tcl`
times the routed design once for each corner, in an OpenROAD session of its
own with only that corner's Liberty, the flow's routed parasitics
(`6_final.spef`), the SDC and the 5 % derate. `scripts/flow_figures.tcl` reads
the reports and prints `violations` (router DRC violations plus nets with
antenna violations), the setup and hold slack at each corner, and the worst of
the two as `setup_slack_ns` and `hold_slack_ns`. A missing report, a garbled
line or a path report without a slack makes the bench fail. `make flow` runs
the same script.

## Results

All figures come from the RTL, with the ideal model around it for the logic
bench, in the `signoff run` of `.ci/run` on a clean clone of commit 8410897. The
WAKE in `rtl/leabit_ctrl.sv` is 4, so the first code comes 35 clocks after the
release of `pd` just after a rising edge.

| Figure | Limit | Value |
|---|---|---|
| `logic.failures` | at most 0 | 0 |
| `logic.checked` | at least 1024 | 1665 |
| `logic.unknown` | at most 0 | 0 |
| `flow.violations` | at most 0 | 0 |
| `flow.setup_slack_ns` | at least 0 | 0.660 |
| `flow.hold_slack_ns` | at least 0 | 0.142 |

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow, 1.08 V, 125 C | 0.660 | 0.415 |
| fast, 1.32 V, -40 C | 1.344 | 0.142 |

The worst setup path is `pd_a` at the slow corner against its 2 ns budget, and
the worst hold path is a register of `data` that holds its own value, at the
fast corner. In a run with W = 10 the routed controller had 302 cells and
4707 um^2 of cells (44 flip-flops) in its 100 um core, and the flow inserted
one hold buffer after the clock tree.

The logic bench took 1.4 s of CPU time (user + system, `/usr/bin/time` around
`make logic`). The flow took 97 s of CPU time on 2 cores, with the checks and
both timing sessions (`flow/run.tcl` adds up the CPU time of each tool it
starts and prints it).

A copy of the project whose controller adds `- d` in place of `+ d` when it
accumulates d(k) at the start of A(k) gave `failures = 1664` of 1665 codes. The
planted fault `ctrl_accumulator_sign` of `signoff/leabit.toml` makes the same
slip, and the sign-off run finds it through `logic_failures`.

## What these runs leave out

- The flow's GDS was not run through KLayout's DRC deck, and the flow's
  `make lvs` was not run, since it fails as installed.
- Both corners use the one extracted SPEF of the flow, because the platform has
  one set of extraction rules. The 5 % derate covers the wires as well as the
  cells, but no separate minimum and maximum RC were extracted.
- The flow's power report assumes a default switching activity and is not
  quoted here.
