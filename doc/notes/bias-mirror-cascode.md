# Mirror cascodes at slow_cold

The mirrors that feed the vbn diode and the vbnc resistor are PMOS devices with a
PMOS cascode, which holds the mirror VSD near that of the reference diode.

## What failed

With the cascode gates on vbn, an operating point of the bias at slow_cold gave the
constant-gm copy into the vbn line only 0.83 of the core current. The cascode source
sits at vbn plus a PMOS VSG, which is 0.43 V plus about 0.55 V at slow_cold, so the
mirror kept only 0.16 V of VSD at 1.14 V supply and fell into triode. The same
mirror had set vbnc, which left the OTA sinks with 32 mV of margin at slow_cold.

## Fix

Both cascode gates are on vbnc. The copy now carries 0.95 of the core current at
slow_cold, and the sink margin at slow_cold is 89 mV.
