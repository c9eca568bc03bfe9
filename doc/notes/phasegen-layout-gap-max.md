# Phase gap on the drawn phase generator

## What failed

On the extraction of the drawn phase generator, `signoff sim
signoff/phasegen.toml phasegen --corner slow_cold` gave the largest gap
(`gap_max_ns`) as 3.962 ns, against at most 3 ns. The schematic gave 2.818 ns.
Every gap grew, by 0.5 ns at fast_hot and by 1.1 ns at slow_cold. The row
`phase_gap` (at least 1.5 ns) gained margin, from 1.596 ns to 2.114 ns at
fast_hot.

## Cause

The layout adds wiring capacitance to the nodes that set the gap. The idle lines
(`idle_trk`, `idle_a`, `idle_h`, `idle_s`) each reach the grant stacks of three
other slices and carry 63 fF to 83 fF, which the 2 um by 4 um inverter `xs3`
drives. The RC node of each `pg_idle` and `pg_delay` carries 20 fF to 29 fF next
to its 54 fF to 96 fF capacitor. Gate delays spread over the corners more than
the RC delay does, so the gate-driven wire moves the slow_cold gaps most.

Runs at slow_cold on copies of an extraction with some wire capacitance taken
out show the share of each:

| Layout | Copy of the extraction | gap_ns | gap_max_ns |
|---|---|---|---|
| one resistor row for each slice, tracks not packed | as extracted | 4.454 | 4.925 |
| the same | without the wire capacitance of the RC nodes | 3.703 | 4.057 |
| the same | without the wire capacitance of the idle lines and the sense chain | 3.182 | 3.748 |
| tracks packed (the final layout) | as extracted | 3.675 | 3.962 |
| the same | without the wire capacitance of the idle lines and the sense chain | 2.947 | 3.268 |

## Fix

Not fixed. Three layouts were tried:

| Layout | Corner | gap_ns | gap_max_ns |
|---|---|---|---|
| every resistor in one row, every capacitor in a row above | fast_hot | 2.841 | 3.597 |
| a resistor and capacitor row for each slice | slow_cold | 4.454 | 4.925 |
| the same with the channel tracks packed end to end | slow_cold | 3.675 | 3.962 |

Even without any wire load on the idle lines, the final layout keeps 3.268 ns,
so a floorplan that only shortens the idle lines can't bring the gap under
3 ns. The schematic must take the wire into account, for example with shorter
`pg_idle` resistors, since `phase_gap` now has 0.6 ns of margin at fast_hot, or
with a larger `xs3`.

Two changes of the schematic were then tried on copies of the drawn phase
generator, which reads its schematic, so each layout followed. Each was
`signoff sim signoff/phasegen.toml phasegen --corner slow_cold --samples 0` on
the extraction of commit edc0fac with the change:

| Change | gap_ns | gap_max_ns | CPU (s) |
|---|---|---|---|
| `xs2` and `xs3` of `pg_idle` twice as wide | 3.576 | 4.014 | 59.4 |
| the same, and the `pg_idle` resistor 28 um instead of 34 um | 3.212 | 3.620 | 61.6 |

Wider idle drivers gave nothing, so the idle lines' own edge does not set the
gap. A shorter resistor moves every gap by about the same time, about 0.37 ns
at slow_cold for 6 um. The RC part is then about 2.2 ns of the 3.6 ns to 4.0 ns
at slow_cold, and the gate part about 1.8 ns, against about 0.7 ns at fast_hot.
Cutting only the RC part far enough to bring the largest gap under 3 ns at
slow_cold would take the smallest gap at fast_hot under 1.5 ns, so the gate
part of the gap has to shrink first. Neither change was kept, and the row
`phase_gap_max` stands unmet in `signoff/pending` with 3.962 ns.
