# Phase gap after rail gating

The leakage fix moved the rising edge of every phase onto the gated rail `vddg` and
sized each main driver for its own line, with `k` = 1 for 0.32 pF.

## What failed

In the first slow_cold run of the `phasegen` bench with the gated rails, the gap from
the fall of `pr2` to the rise of `ps` was 3.01 ns, over the 3 ns limit, while the
other gaps lay between 2.73 ns and 2.89 ns. Both gaps that end on the rise of `ps`
were the longest at typical and slow_cold. The rise of each phase now draws its
current through the header, and `ps` carries the largest line and its early line at
the same edge.

## Fix

The `ps` driver went to k = 1.4, the header from 36/0.2 um to 64/0.3 um, and the
resistor in `pg_idle` from 36 um to 34 um to center the window.

| Corner | gap_ns | gap_max_ns |
|---|---|---|
| typical | 1.994 | 2.158 |
| slow_cold | 2.606 | 2.818 |
| fast_hot | 1.596 | 1.715 |
