# Sink drain level after a supply ramp

vbnc sets the drain level of the OTA sinks and is also the cascode gate of the
PMOS mirrors in the bias that feed the vbn line (xpnk) and, in its first form, the
sink-level replica itself (xpnck).

## What failed

The first self-cascode replica for vbnc took its feed from vbp through a PMOS
cascoded on vbnc. The `bias` bench (schematic, slow_cold) then settled in 70 ns
after the pd release but in 391 ns after the supply ramp. A copy of the deck with
extra probes showed vbnc at 0.73 V for the first 1.2 us of the ramp. The ramp coupled
vbnc up through the gates of the booster pairs, the high vbnc shut the feed of the
replica, so nothing pulled vbnc down, and the same high vbnc choked the vbn line.
The resistor of the old design had always pulled vbnc to ground.

## Fix

The replica now takes its feed from the core gates pg and pv without a cascode, in
the same mix as the vbn line. The core starts on its own, the feed turns on with
it and pulls vbnc down. The `bias` bench now settles in 58 / 66 ns at typical,
72 / 85 ns at slow_cold and 49 / 62 ns at fast_hot (pd release / supply ramp,
schematic), as before the change.
