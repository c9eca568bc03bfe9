# Early phase ramps

The early phases (`ptrke`, `pae`, `phe` and `pse`) open the switches that decide the
stored charge, so their opening edges set how much channel charge lands on the sampled
plate.

## What failed

The early lines used to fall in about 100 ps, like the main lines. A switch that turns
off that fast splits its channel charge between its two sides by their capacitance
rather than their impedance, and the share that reaches the sampled plate depends on
the signal (the capswitch note on the top switch injection gives the mechanism). The
gain bench read err_pct = 0.124 % and err_a_pct = 0.073 % at typical, and 0.341 % and
0.135 % at fast_hot.

The `phasegen` bench also loaded every main line and complement with 0.6 pF and every
early line with 0.3 pF. The switch gates on those lines add up to 30 fF to 65 fF on
the early lines and 45 fF to 0.3 pF on the main lines, so a ramp sized in that bench
would have come out several times faster in the stage.

## Fix

Each early line now falls, and each early complement rises, through one long device
(L = 0.3 um) that carries a nearly constant current, while the closing edge keeps a
strong device. The length matters because narrow minimum-length devices spread too
much over the corners. Into 80 fF a 1/0.3 um NMOS gave 10 % to 90 % falls of 0.36 ns,
0.40 ns and 0.46 ns at fast_hot, typical and slow_cold, and a 0.4/0.13 um NMOS gave
0.58 ns, 0.75 ns and 1.09 ns. The ramp moves the 50 % point of the early fall later,
so the delay resistor in `pg_delay` that sets the early lead went from 12 um to 17 um. The bench
now loads each line with its own gate estimate and prints the ramps as ramp_ns and
ramp_max_ns.

| Corner | ramp_ns | ramp_max_ns | early_ns |
|---|---|---|---|
| typical | 0.358 | 0.381 | 0.501 |
| slow_cold | 0.428 | 0.454 | 0.731 |
| fast_hot | 0.306 | 0.347 | 0.360 |

The gain bench (d = 0, no mismatch) before and after the change is given below. The
runs after the change also contain the gated rails of the leakage fix.

| Corner | err_pct before | err_pct after | err_a_pct before | err_a_pct after |
|---|---|---|---|---|
| typical | 0.124 % | 0.112 % | 0.073 % | 0.010 % |
| fast_hot | 0.341 % | 0.268 % | 0.135 % | 0.159 % |

Note that err_a_pct rose at fast_hot, where the early lead is shortest (0.36 ns). A
possible cause is that the reset switch of OTA1 is not yet fully off when the input
switches open, but this has not been isolated. A longer lead at fast_hot is the first
thing to try.
