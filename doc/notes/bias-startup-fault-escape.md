# Start-up fault escapes with the reworked OTAs

The planted fault `bias_startup_pullup_polarity` gives the start-up pull-up of
the bias its gate from pdb, so the kick never arms while the macro is awake.
With the OTAs before the booster rework as its load, the `bias` bench then
took 302 ns to settle after the supply ramp at slow_cold, and the row
`bias_startup` (at most 250 ns) caught it.

## What failed

In the `.ci/run` of commit eeb56fe on a clean clone (extracted OTA and array),
the fault run settled in 233.6 ns at slow_cold against 111.2 ns without the
fault, so no item of `bias_startup` went from pass to fail and the fault
check failed. Why the bias now leaves its zero state sooner without the kick
was not analysed. The reworked OTAs load vbp with a new branch (xbcp,
2/0.3 um, feeding the diode of the booster mirrors' cascode line), which is
one candidate. The bias still needs its start-up to settle in 111 ns, but the
row's margin no longer shows the slip.

## Fix

The design is not changed to make the slip visible again. The fault stays in
as a listed miss (`leabit:faults:bias_startup_pullup_polarity` in
`signoff/pending`), and a second bias fault that the same row catches was
planted: `bias_core_switch_polarity` gives the switch that opens the core's
resistor in power-down its gate from pd instead of pdb. A copy of the tree
with it applied gave 680 ns at typical and 438 ns at slow_cold
(`signoff sim signoff/leabit.toml bias --corner typical,slow_cold,fast_hot
--samples 0` on commit eeb56fe, extracted OTA).
