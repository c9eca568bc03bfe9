# Bias layout

The bias is drawn by `layout/bias.tcl` from a device table in the style of
`layout/ota.tcl`, with the row placing and wiring procedures of
`layout/phasegen.tcl`. You build it with
`make build/layout/bias.gds`, and you check it with `signoff run
signoff/bias.toml`. While you work on it, `signoff extract signoff/bias.toml
bias` runs the match alone in a few seconds.

## Floorplan

| Row | Devices |
|---|---|
| 1 | core pair `xq1`, `xq2`, core switch `xq0`, VGS over R pair `xv1`, `xv2`, start-up NMOS, clamps of `nb`, `vg` and `vd` |
| 2 | `vbn` diode, PMOS line driver, fold node feed, CMFB replica, `vbsa` diode, divider switch, pd inverter NMOS, their clamps |
| 3 | sink drain level self-cascode `xnca`, `xncb`, clamp of `vbnc` |
| 4 | core mirror `xq3`, `xq4`, `xv3`, `xv4`, start-up pull-up `xsu2`, clamps of `pg` and `pv` |
| 5 | summing mirror, `vbsa` source, `vbp` diode, CMFB sources, sink level feed |
| 6 and 7 | fold level self-cascode `xpca`, `xpcb` in four parts, clamp of `vbpc` |
| 8 and 9 | `xr0`, `xrv` in five segments, two dummies |
| 10 to 14 | `xrcm1` and `xrcm2`, eight segments each, two dummies |

The core pair stands A B B A: `xq2` in two halves of four fingers at the ends,
`xq1` in two single fingers in the middle. The mirror above it stands the same
way, `xq3` at the ends and `xq4` in the middle. Each power-down clamp stands next
to a device on the line it holds.

Each resistor of more than 30 um is cut into equal segments in series, which
LVS merges back into one. The extraction keeps the segments, each with its own
two heads. The dummies have both heads on `vss`, and LVS drops them.

## Wiring

Wiring is that of `phasegen-layout.md`. Every port and every inner trunk is
labelled with its net name, so `nr`, which `tb/bias.sp` probes as `xbias.nr`,
keeps its name in the extraction. The script adds EXTBlock over
the resistors.

## Results

From `signoff run signoff/bias.toml --only drc,lvs,pex` and `signoff sim
signoff/bias.toml bias` at each corner (extracted bias, OTAs as schematic):

| Item | Result |
|---|---|
| DRC, kit KLayout decks | no violation |
| LVS | match |
| Area (`bias.area_um2`) | 22,556 um2, about 138 um by 164 um |
| Wiring capacitance (`bias.wiring_fF`) | 989 fF |

| Corner | t_settle_ns after the supply ramp | t_settle_ns after pd | i_bias_ma | i_pd_ua |
|---|---|---|---|---|
| typical | 61.75 | 65.91 | 0.173 | 0.021 |
| slow_cold | 94.40 | 99.40 | 0.137 | 0.014 |
| fast_hot | 55.75 | 54.50 | 0.218 | 0.195 |

The row `bias_startup` (at most 250 ns) is met at every corner, worst at
slow_cold with 99.40 ns. The one whole `signoff run signoff/bias.toml` was made
before the tracks were packed and gave SIGNOFF PASS, with 107.88 ns at
slow_cold.

## Planted faults

The bias faults patch the schematic and the layout table alike, so LVS still
matches and only the start-up row can catch them. `bias_core_switch_polarity`
serves `signoff/bias.toml` and `signoff/leabit.toml`, and
`bias_startup_pullup_polarity` serves `signoff/leabit.toml` alone, as a listed
miss. Both configurations rebuild the layout, and the macro configuration also
its merged extraction, before the run.

## What failed

- The first table turned every dummy after the first into a chain of segments,
  because the kind of a row was overwritten inside the loop, and LVS found one
  rppd more than the schematic. Each instance now takes its kind afresh.
- A drawn copy of the start-up pull-up fault (gate on pdb in the schematic and
  the layout) escaped in `signoff run signoff/bias.toml --only faults`. The
  extracted bias then settled in 42.1 ns after pd and 85.9 ns after the supply
  ramp at slow_cold, sooner than without the fault, so the bench's bias starts
  without its kick (`bias-startup-fault-escape.md`). That fault is not planted.
