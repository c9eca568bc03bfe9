# Phase gap on the drawn phase generator

## What failed

On the extraction of the drawn phase generator, `signoff run
signoff/phasegen.toml` gave the largest gap (`gap_max_ns`) as 3.619 ns at
typical and 4.925 ns at slow_cold, against at most 3 ns. The schematic gave
2.158 ns and 2.818 ns. Every gap grew by 1.0 ns to 2.1 ns, and the smallest one
(`gap_ns`) went from 1.596 ns to 2.548 ns at fast_hot.

## Cause

The layout adds wiring capacitance to the nodes that set the gap. The idle lines
(`idle_trk`, `idle_a`, `idle_h`, `idle_s`) each reach the grant stacks of three
other slices and carry 73 fF to 109 fF, and the RC node of each `pg_idle` and
`pg_delay` carries 29 fF to 34 fF next to its 54 fF to 96 fF capacitor. With the
resistors and capacitors in one row for the whole cell, the RC nodes carried
61 fF to 119 fF, and the extracted gaps at fast_hot were 2.841 ns and 3.597 ns.

## Fix

Not fixed. Giving each slice its own resistor row was the only attempt, and it
brought the gaps at fast_hot down to 2.548 ns and 2.795 ns. Two ways remain open:
a floorplan that shares channel tracks and keeps the four slices side by side,
which shortens the idle lines, and shorter `pg_idle` resistors that take the
extracted wire into account, which is a change of the schematic.
