# Start-up of the VGS over R loop at slow_cold

The start-up node sx is pulled up weakly and is pulled down only when both nb
(constant-gm core) and vg (VGS over R loop) are up. While sx is high, xsu3 pulls pg
and xsu6 pulls pv towards ground.

## What failed

The slow_cold bias run settled after the pd release with 0.70 mA in both OTAs, but
after the supply ramp with pd low it stayed at 2.5 mA and 0.165 V on the core
resistor, three times the correct value. A transient of the ramp showed sx at vdd,
pv at 0.105 V, vg at 0.104 V and vd at vdd. The kick pulls pv, the drain of xv2, down
to its source level, so xv2 carries no current and vg never rises. sx therefore stays
high and the kick keeps the constant-gm core running far above its current. At
typical and fast_hot the ramp reaches the same point as the pd release.

The first form of the bias bench did not show this, because it judged the ramp
against the value that the run itself reached at 1.6 us. The bench now judges both
settling times against the values after the pd release, and reports 680 ns (not
settled within the window) after the ramp at slow_cold.

## Fix

The source of xsu6 now sits on vg instead of vss, so the kick current flows
through xrv and lifts vg, and the loop leaves the stalled state on its own. With
this change the bias bench (`signoff sim signoff/leabit.toml bias`, schematic)
settles in 84.6 ns after the ramp at slow_cold, 67.3 ns at typical and 62.8 ns at
fast_hot.
