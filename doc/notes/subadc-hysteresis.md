# Latch hysteresis

With the preamplifiers in place, the `subadc` bench at typical measured +103.5 mV and
-93.5 mV on rising ramps, and dh stayed high at +95 mV after a decision at +105 mV.
The StrongARM nodes drove NAND inputs of the SR latch directly. The gate load of a
NAND input depends on the other input, because the series NMOS under it is on or off,
so the held decision slowed one latch node and favoured a repeat of the last result.

An inverter now sits on each latch node, and the SR latch is built from NOR gates
on the inverter outputs. Both latch nodes then see the same load whatever is held,
and the ramps give +98.5 mV and -98.5 mV against taps 98.4 mV apart.
