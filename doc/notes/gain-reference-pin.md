# Gain bench stops on the reference pin

Once the gain bench simulated the extracted OTA, the run at slow_cold stopped
at 542 ns, where the second level starts to track, with "Timestep too small ...
trouble with node vrefp". In the gain bench every DAC select is low, so vrefp
reaches only the junctions and overlaps of the eight open DAC switches, a few
femtofarads behind the 50 ohm source: a time constant near 1 ps beside phases of
100 ps edges. Whether a run got through depended on small things. With
`.tran 1n` the merged OTA stopped and Magic's netlist of one device a finger
passed (0.227 %); with `.tran 0.5n` it was the other way round (0.116 % with the
merged OTA). `.option rshunt=1e12` let the merged OTA pass at 1n (0.126 %) and
stopped the other netlist at 19 ns. None of these was a fix.

A reference pin of the macro is never a bare node: its wiring, the pad's ESD and
the package hold about 1 pF. The bench now puts 1 pF on vrefp, vrefn and vcm,
beside their 50 ohm sources. With the merged extracted OTA and `.tran 1n`, the
`gain` bench then ran at every corner (`signoff sim signoff/leabit.toml gain
--corner C --samples 0`, each with the low-supply case): 0.0034 % at typical,
0.126 % at slow_cold and 0.048 % at fast_hot, and 0.009 % at fast_hot with vdd and
dvdd at 1.14 V. The macro benches (convert, wake, sleep) keep bare reference pins; none of
their runs has stopped on this node.
